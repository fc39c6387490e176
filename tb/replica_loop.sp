* replica loop gain of ldo_core, broken at EAOR
* ----------------------------------------------------------------------------
* replica_loop.sp   replica loop gain at EAOR
* ----------------------------------------------------------------------------
* EAOR and VR are inside ldo_core, so nothing is cut. A current is injected
* at EAOR and then at VR, and the four node voltages give the impedance
* matrix Z of that node pair. The loop gain is L = -Z12*Z21/(Z11*Z22), the
* return ratio of the loop through EAOR with both sides loaded. On a circuit
* that can be cut, it agrees with Tian's method at the cut.

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/ldo_bias.spice
.include $ROOT/spice/ldo_comparator.spice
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

* ----------------------------------------------------------------------------
* Core, bias and loads
* ----------------------------------------------------------------------------

Xbias  vin  0  vref  ena  enb  nbias  pbias  ldo_bias
Xcore  vin  0  vout  vref  x  xr  nbias  ena  enb  ldo_core
Xcmp   vin  0  xr  x  clk  up  nbias  pbias  ena  enb  ldo_comparator
Cw_x   x    0  10f
Cw_xr  xr   0  10f
Xload  vout 0  set  bench_load
Iset   0    set  0

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------

Ia     0  xcore.eaor  dc 0  ac 1
Ib     0  xcore.vr    dc 0  ac 0

.control
set num_threads=1
save xr xcore.vr xcore.eaor
op
let vr_mv = v(xcore.vr)*1000

* A probe name that misses the core makes a new node at 0 V without error.
if v(xcore.vr) lt 1.0 or v(xcore.eaor) lt 0.3
  echo "Error: xcore.vr or xcore.eaor reads near 0 V, so a probe is not on the replica"
end
let xr_v = v(xr)
echo "vr_mv = $&vr_mv"
echo "xr_v = $&xr_v"

ac dec 40 1k 10G
let z11 = v(xcore.eaor)
let z21 = v(xcore.vr)
alter @Ia[acmag] = 0
alter @Ib[acmag] = 1
ac dec 40 1k 10G
let z12 = v(xcore.eaor)
let z22 = v(xcore.vr)
let l = -z12*ac1.z21/(ac1.z11*z22)

set wr_singlescale
set wr_vecnames
wrdata replica.txt real(l) imag(l)
.endc
.end
