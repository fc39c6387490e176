* AP and FVF loop gains of ldo_core in the states a load step passes through
* ----------------------------------------------------------------------------
* loop.sp   AP loop at EAO and FVF loop at X, four states per load
* ----------------------------------------------------------------------------
* EAO is inside ldo_core and X is a single node, so nothing is cut. Currents
* are injected at EAO, X and VOUT in turn, and for each node pair the four
* node voltages give the impedance matrix Z. The loop gain through the first
* node of a pair is L = -Z12*Z21/(Z11*Z22), the return ratio with both sides
* loaded. The AP loop uses the pair (EAO, VOUT), which holds the FVF inside
* it, and the FVF uses (X, VOUT).
*
* The states are MPA at its set current, the code at 0 with MPA carrying the
* whole load, the droop boost engaged with the code at 0, and the overshoot
* clamp sinking 4.5 mA of array current without load, as after a release.

.param iload=0
.param code=0
.param loaded=1

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/ldo_bias.spice
.include $ROOT/spice/ldo_comparator.spice
.include $ROOT/spice/ldo_array.spice
.include $ROOT/tb/load.spice

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

Vin    vin    0  {vdd}
Vrefs  vrefs  0  {vref}
Rref   vrefs  vref  10k

Vena   ena_s  0  {vdd}
Rena   ena_s  ena  50
Venb   enb_s  0  0
Renb   enb_s  enb  50
Vclk   clk_s  0  0
Rclk   clk_s  clk  50

* the load as a node that the control section can read
Vload  il     0  {iload}

* ----------------------------------------------------------------------------
* Array code
* ----------------------------------------------------------------------------
* code = 16 c + f, c coarse units on in thermometer order and f fine units

* the code is static, so the coarse drivers stay on their fast path
Vslow  slows  0  0
Rslow  slows  slow  1k
Vcut   cuts   0  0
Rcut   cuts   cutoff  1k
Vc0    c0s  0  {vdd*(floor(code/16) >= 1 ? 1 : 0)}
Rc0    c0s  c0  1k
Vc1    c1s  0  {vdd*(floor(code/16) >= 2 ? 1 : 0)}
Rc1    c1s  c1  1k
Vc2    c2s  0  {vdd*(floor(code/16) >= 3 ? 1 : 0)}
Rc2    c2s  c2  1k
Vc3    c3s  0  {vdd*(floor(code/16) >= 4 ? 1 : 0)}
Rc3    c3s  c3  1k
Vc4    c4s  0  {vdd*(floor(code/16) >= 5 ? 1 : 0)}
Rc4    c4s  c4  1k
Vc5    c5s  0  {vdd*(floor(code/16) >= 6 ? 1 : 0)}
Rc5    c5s  c5  1k
Vc6    c6s  0  {vdd*(floor(code/16) >= 7 ? 1 : 0)}
Rc6    c6s  c6  1k
Vc7    c7s  0  {vdd*(floor(code/16) >= 8 ? 1 : 0)}
Rc7    c7s  c7  1k
Vc8    c8s  0  {vdd*(floor(code/16) >= 9 ? 1 : 0)}
Rc8    c8s  c8  1k
Vc9    c9s  0  {vdd*(floor(code/16) >= 10 ? 1 : 0)}
Rc9    c9s  c9  1k
Vc10   c10s  0  {vdd*(floor(code/16) >= 11 ? 1 : 0)}
Rc10   c10s  c10  1k
Vc11   c11s  0  {vdd*(floor(code/16) >= 12 ? 1 : 0)}
Rc11   c11s  c11  1k
Vc12   c12s  0  {vdd*(floor(code/16) >= 13 ? 1 : 0)}
Rc12   c12s  c12  1k
Vc13   c13s  0  {vdd*(floor(code/16) >= 14 ? 1 : 0)}
Rc13   c13s  c13  1k
Vc14   c14s  0  {vdd*(floor(code/16) >= 15 ? 1 : 0)}
Rc14   c14s  c14  1k
Vc15   c15s  0  {vdd*(floor(code/16) >= 16 ? 1 : 0)}
Rc15   c15s  c15  1k
Vf0    f0s  0  {vdd*(code - 16*floor(code/16) >= 1 ? 1 : 0)}
Rf0    f0s  f0  1k
Vf1    f1s  0  {vdd*(code - 16*floor(code/16) >= 2 ? 1 : 0)}
Rf1    f1s  f1  1k
Vf2    f2s  0  {vdd*(code - 16*floor(code/16) >= 3 ? 1 : 0)}
Rf2    f2s  f2  1k
Vf3    f3s  0  {vdd*(code - 16*floor(code/16) >= 4 ? 1 : 0)}
Rf3    f3s  f3  1k
Vf4    f4s  0  {vdd*(code - 16*floor(code/16) >= 5 ? 1 : 0)}
Rf4    f4s  f4  1k
Vf5    f5s  0  {vdd*(code - 16*floor(code/16) >= 6 ? 1 : 0)}
Rf5    f5s  f5  1k
Vf6    f6s  0  {vdd*(code - 16*floor(code/16) >= 7 ? 1 : 0)}
Rf6    f6s  f6  1k
Vf7    f7s  0  {vdd*(code - 16*floor(code/16) >= 8 ? 1 : 0)}
Rf7    f7s  f7  1k
Vf8    f8s  0  {vdd*(code - 16*floor(code/16) >= 9 ? 1 : 0)}
Rf8    f8s  f8  1k
Vf9    f9s  0  {vdd*(code - 16*floor(code/16) >= 10 ? 1 : 0)}
Rf9    f9s  f9  1k
Vf10   f10s  0  {vdd*(code - 16*floor(code/16) >= 11 ? 1 : 0)}
Rf10   f10s  f10  1k
Vf11   f11s  0  {vdd*(code - 16*floor(code/16) >= 12 ? 1 : 0)}
Rf11   f11s  f11  1k
Vf12   f12s  0  {vdd*(code - 16*floor(code/16) >= 13 ? 1 : 0)}
Rf12   f12s  f12  1k
Vf13   f13s  0  {vdd*(code - 16*floor(code/16) >= 14 ? 1 : 0)}
Rf13   f13s  f13  1k
Vf14   f14s  0  {vdd*(code - 16*floor(code/16) >= 15 ? 1 : 0)}
Rf14   f14s  f14  1k

* ----------------------------------------------------------------------------
* Core, bias, array and loads
* ----------------------------------------------------------------------------

Xbias  vin  0  vref  ena  enb  nbias  pbias  ldo_bias
Xcore  vin  0  vout  vref  x  xr  nbias  ena  enb  ldo_core
Varray vout  vouta  0
Xarray vin  0  vouta  c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14  slow  cutoff  nbias  ldo_array
Xcmp   vin  0  xr  x  clk  up  nbias  pbias  ena  enb  ldo_comparator
Cw_x   x    0  10f
Cw_xr  xr   0  10f

Xload  vout 0  set  bench_load
Iset   0    set  {loaded*iload/10}

* ----------------------------------------------------------------------------
* Boost state
* ----------------------------------------------------------------------------
* DC currents through the detector resistors hold both detector gates 15 mV
* below rest, as a droop of about 20 mV does while the code catches up. In a
* droop M2 is starved, so the extra current that MB draws is fed into X
* rather than through M2, which in a held DC state would carry it. A
* bisection finds the least current that keeps X from falling below its level
* without the boost. The supply current's rise, used before, also counts the
* light-load bleed, which follows X, and at ff_hot without load it let VOUT
* fall to 0.3 V in some mismatch samples.

Igp    xcore.xap.gp  0  dc 0
Ign    xcore.xap.gn  0  dc 0

* The start-hold latch is bistable while EN is high, and an operating point
* may land with HOLD set: the EA is then held, VSET sags and PARK half lifts
* X. After start-up HOLD stays cleared, so the bench ties HOLD to VSS and
* HOLDB to VIN through 1 kohm, which carry no current in that state and leave
* the other no operating point (a .nodeset was tried first and the solver
* still ended with HOLD at 1.55 V at tt and 5 mA, code 0).
Rhold  xcore.xap.hold   0    1k
Rholdb xcore.xap.holdb  vin  1k

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------

Io     0  vout        dc 0  ac 0
Ie     0  xcore.eao   dc 0  ac 0
Ix     0  x           dc 0  ac 0
In     0  xcore.xap.ns  dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x xr vout il xcore.eao xcore.xap.gp xcore.xap.gn xcore.xap.n1 xcore.xap.ns xcore.xap.hold varray#branch

* ----------------------------------------------------------------------------
* Set-current code
* ----------------------------------------------------------------------------
* X rises with the code, so a bisection finds the code where X crosses XR.
* Without load the code stays at 0.

op
let probe = v(xcore.eao)
if probe lt 0.3
  echo "Error: xcore.eao reads $&probe V, so the probe is not on the EA output"
end
if v(xcore.xap.n1) lt 0.2 or v(xcore.xap.ns) lt 0.1 or v(xcore.xap.gp) lt 0.1 or v(xcore.xap.gn) lt 0.1
  echo "Error: n1, ns, gp or gn in xcore.xap reads near 0 V, so a probe is not on its net"
end
set best = 0
if v(il) gt 0
  set lo = 0
  set hi = 271
  let d = v(x) - v(xr)
  set dlo = "$&d"
  set dhi = 1
  while $hi - $lo gt 1
    let t = floor(($lo + $hi)/2)
    set mid = "$&t"
    alterparam code = $mid
    reset
    op
    let d = v(x) - v(xr)
    if d lt 0
      set lo = $mid
      set dlo = "$&d"
    else
      set hi = $mid
      set dhi = "$&d"
    end
  end
  set best = $lo
  if abs($dhi) lt abs($dlo)
    set best = $hi
  end
end
echo "set_code = $best"

* ----------------------------------------------------------------------------
* Clamp code
* ----------------------------------------------------------------------------
* The clamp conducts after a release, so its state is taken without load at
* either load setting. The array current rises with the code, so a
* bisection finds the smallest code that feeds 4.5 mA.

alterparam loaded = 0
set lo = 0
set hi = 271
alterparam code = 271
reset
op
let ia = -i(varray)
if ia gt 4.5e-3
  while $hi - $lo gt 1
    let t = floor(($lo + $hi)/2)
    set mid = "$&t"
    alterparam code = $mid
    reset
    op
    let ia = -i(varray)
    if ia lt 4.5e-3
      set lo = $mid
    else
      set hi = $mid
    end
  end
end
set clamp = $hi
echo "clamp_code = $clamp"

* ----------------------------------------------------------------------------
* Detector resistances
* ----------------------------------------------------------------------------

alterparam code = 0
alterparam loaded = 1
reset
op
let gp0 = v(xcore.xap.gp)
let gn0 = v(xcore.xap.gn)
let x0 = v(x)
set gp0 = "$&gp0"
set gn0 = "$&gn0"
set x0 = "$&x0"
* GP rests on PB, and GN sets PB's sink, so each current moves both gates.
* Two probes of 100 nA, one at each gate, give the 2 by 2 resistance matrix,
* and the currents for 15 mV at both gates follow from it, with two
* corrections through the same matrix. A first version
* took each resistance alone from a 10 nA probe, a shift below the solver's
* tolerance (reltol 1e-3, about 1 mV on these nodes): once PB was made
* stiffer, that probe read 17 kohm at ff_hot and GP sat 59 mV below rest in
* place of 15 mV. The shifts reached are printed and checked.
alter @Igp[dc] = 1e-7
alter @Ign[dc] = 0
op
let rpp = ($gp0 - v(xcore.xap.gp))/1e-7
let rnp = ($gn0 - v(xcore.xap.gn))/1e-7
set rpp = "$&rpp"
set rnp = "$&rnp"
alter @Igp[dc] = 0
alter @Ign[dc] = 1e-7
op
let rpn = ($gp0 - v(xcore.xap.gp))/1e-7
let rnn = ($gn0 - v(xcore.xap.gn))/1e-7
let det = $rpp*rnn - rpn*$rnp
let igp = 0.015*(rnn - rpn)/det
let ign = 0.015*($rpp - $rnp)/det
set igp = "$&igp"
set ign = "$&ign"
set det = "$&det"
set rpn = "$&rpn"
set rnn = "$&rnn"
* two corrections with the same matrix, as GP's shift bends slightly
repeat 2
  alter @Igp[dc] = $igp
  alter @Ign[dc] = $ign
  op
  let ep = 0.015 - ($gp0 - v(xcore.xap.gp))
  let en = 0.015 - ($gn0 - v(xcore.xap.gn))
  let igp = $igp + (ep*$rnn - en*$rpn)/$det
  let ign = $ign + (en*$rpp - ep*$rnp)/$det
  set igp = "$&igp"
  set ign = "$&ign"
end
alter @Igp[dc] = $igp
alter @Ign[dc] = $ign
op
let dgp = ($gp0 - v(xcore.xap.gp))*1000
let dgn = ($gn0 - v(xcore.xap.gn))*1000
echo "gp_shift_mv = $&dgp"
echo "gn_shift_mv = $&dgn"
if abs(dgp - 15) gt 2 or abs(dgn - 15) gt 2
  echo "Error: the detector gates moved by $&dgp and $&dgn mV in place of 15 mV"
end

* ----------------------------------------------------------------------------
* Loop gains in each state
* ----------------------------------------------------------------------------
* Each pass sets the state, then runs three injections. In the clamp state
* MPA is cut off and the fast loop closes through NS rather than X. The EA
* there sits where the hold-off's 4 uA balances it, about 70 mV above VREF,
* and its loop gain stays below one, so that state has no AP figure. Its NS
* loop is swept from 300 kHz, above where the EA and the clamp's integrator
* share control of VOUT, so poles and a zero of that region lie below the
* sweep, and its phase at 300 kHz ran from -100 to +13 degrees over the
* mismatch samples of two runs of 2026-12-22. The post reads that file with
* a start phase of -45 degrees, which takes -135 to +45 degrees there as
* negative feedback (tb/figures.py, phase_margin). The boost state's two
* loops have their own figure.

foreach k 1 2 3 4
  alter @Igp[dc] = 0
  alter @Ign[dc] = 0
  alter @Ix[dc] = 0
  alterparam loaded = 1
  if $k eq 1
    set state = set
    alterparam code = $best
  end
  if $k eq 2
    set state = full
    alterparam code = 0
  end
  if $k eq 3
    set state = boost
    alterparam code = 0
  end
  if $k eq 4
    set state = clamp
    alterparam code = $clamp
    alterparam loaded = 0
  end
  reset
  if $k eq 3
    alter @Igp[dc] = $igp
    alter @Ign[dc] = $ign
    set ilo = 0
    set ihi = 2e-3
    repeat 24
      let imid = ($ilo + $ihi)/2
      set imid = "$&imid"
      alter @Ix[dc] = $imid
      op
      let xm = v(x)
      if xm lt $x0
        set ilo = $imid
      else
        set ihi = $imid
      end
    end
    alter @Ix[dc] = $ihi
    let iboost = $ihi*1e6
    echo "ix_ua_boost = $&iboost"
  end
  op
  let xs = v(x)
  let vs = v(vout)*1000
  let n1s = v(xcore.xap.n1)
  let nss = v(xcore.xap.ns)
  let ias = -i(varray)*1000
  let hs = v(xcore.xap.hold)
  if hs gt 0.9
    echo "Error: HOLD reads $&hs V in the $state state, so the EA is held"
  end
  echo "x_v_$state = $&xs"
  echo "vout_mv_$state = $&vs"
  echo "n1_v_$state = $&n1s"
  echo "ns_v_$state = $&nss"
  echo "array_ma_$state = $&ias"

  if $k lt 4
    alter @Io[acmag] = 1
    ac dec 40 1k 10G
    let ze = v(xcore.eao)
    let zo = v(vout)
    let zx = v(x)
    set po = $curplot
    alter @Io[acmag] = 0
    alter @Ie[acmag] = 1
    ac dec 40 1k 10G
    let ze = v(xcore.eao)
    let zo = v(vout)
    let zx = v(x)
    set pe = $curplot
    alter @Ie[acmag] = 0
    alter @Ix[acmag] = 1
    ac dec 40 1k 10G
    let ze = v(xcore.eao)
    let zo = v(vout)
    let zx = v(x)
    set px = $curplot
    alter @Ix[acmag] = 0

    let l = -{$po}.ze*{$pe}.zo/({$pe}.ze*{$po}.zo)
    let lx = -{$po}.zx*{$px}.zo/({$px}.zx*{$po}.zo)
    wrdata loop_{$state}.txt real(l) imag(l)
    wrdata fvf_{$state}.txt real(lx) imag(lx)
  else
    alter @In[acmag] = 1
    ac dec 40 300k 10G
    let zn = v(xcore.xap.ns)
    let zo = v(vout)
    set pn = $curplot
    alter @In[acmag] = 0
    alter @Io[acmag] = 1
    ac dec 40 300k 10G
    let zn = v(xcore.xap.ns)
    let zo = v(vout)
    set po = $curplot
    alter @Io[acmag] = 0
    let lc = -{$po}.zn*{$pn}.zo/({$pn}.zn*{$po}.zo)
    wrdata fvf_{$state}.txt real(lc) imag(lc)
  end
end
.endc
.end
