* AP and FVF loop gains of the drawn ldo_core at a static array code
* ----------------------------------------------------------------------------
* core_loop.sp   loop bench of the core configuration, blocks included
* ----------------------------------------------------------------------------
* EAO is inside ldo_core and X is a single node, so nothing is cut. Currents
* are injected at EAO, X and VOUT in turn, and for each node pair the four
* node voltages give the impedance matrix Z. The loop gain through the first
* node of a pair is L = -Z12*Z21/(Z11*Z22), the return ratio with both sides
* loaded. The AP loop uses the pair (EAO, VOUT), which holds the FVF inside
* it, and the FVF uses (X, VOUT).
*
* Each load is run with MPA at its set current, the array code that brings
* X closest to XR, and with the code at 0, MPA then carrying the whole load.
*
* ldo_core is the extracted netlist that signoff supplies, so every other
* block is included here. EAO is a net of ldo_core itself and keeps its name
* through extraction; a probe that lands on no net stops the run.

.param iload=0
.param code=0

.include $ROOT/spice/ldo_array.spice
.include $ROOT/spice/ldo_comparator.spice
.include $ROOT/tb/load.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vin    vin    0  {vdd}
Vrefs  vrefs  0  {vref}
Rref   vrefs  vref  10k

* 1 uA into each diode, as ldo_bias gives
Inb    vin    nbias  1u
XMnb   nbias  nbias  0    0    sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb    pbias  0      1u
XMpb   pbias  pbias  vin  vin  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
* Core, array and loads
* ----------------------------------------------------------------------------

Xcore  vin  0  vout  vref  x  xr  nbias  ena  enb  ldo_core
Xarray vin  0  vout  c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14  ldo_array
Xcmp   vin  0  xr  x  clk  up  nbias  pbias  ena  enb  ldo_comparator
Cw_x   x    0  10f
Cw_xr  xr   0  10f

Xload  vout 0  set  bench_load
Iset   0    set  {iload/10}

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------

Io     0  vout        dc 0  ac 0
Ie     0  xcore.eao   dc 0  ac 0
Ix     0  x           dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x xr vout il xcore.eao

* ----------------------------------------------------------------------------
* Set-current code
* ----------------------------------------------------------------------------
* X rises with the code, so a bisection finds the code where X crosses XR.
* The load at 0 needs no array, and both states are the code at 0.

op
let probe = v(xcore.eao)
if probe lt 0.3
  echo "Error: xcore.eao reads $&probe V, so the probe is not on the EA output"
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
* Loop gains, MPA at its set current
* ----------------------------------------------------------------------------

alterparam code = $best
reset
op
let xs = v(x)
let vs = v(vout)*1000
echo "x_set_v = $&xs"
echo "vout_set_mv = $&vs"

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
wrdata loop_set.txt real(l) imag(l)
wrdata fvf_set.txt real(lx) imag(lx)

* ----------------------------------------------------------------------------
* Loop gains, code at 0
* ----------------------------------------------------------------------------

alterparam code = 0
reset
op
let xf = v(x)
let vf = v(vout)*1000
echo "x_full_v = $&xf"
echo "vout_full_mv = $&vf"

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
wrdata loop_full.txt real(l) imag(l)
wrdata fvf_full.txt real(lx) imag(lx)
.endc
.end
