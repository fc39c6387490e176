* ldo_core at rest with its bias, comparator and array
* ----------------------------------------------------------------------------
* ap_rest.sp   analog section without load, clamp and supply current
* ----------------------------------------------------------------------------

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

* array code 0
Voff   off_s  0  0
Roff   off_s  off  1k

* ----------------------------------------------------------------------------
* Analog section and load
* ----------------------------------------------------------------------------

Xbias  vin  0  vref  ena  enb  nbias  pbias  ldo_bias
Xcore  vin  0  vout  vref  x  xr  nbias  ena  enb  ldo_core
Xarray vin  0  vout  off off off off off off off off off off off off off off off off
+      off off off off off off off off off off off off off off off  off  off  nbias  ldo_array
Xcmp   vin  0  xr  x  clk  up  nbias  pbias  ena  enb  ldo_comparator
Cw_x   x    0  10f
Cw_xr  xr   0  10f

Xload  vout 0  set  bench_load
Iset   0    set  0

* Clamp current from a bench copy of M10 on the core's NS and VOUT, because
* an extracted core has no device names to probe. The copy's own mismatch is
* about 0.8 mV of threshold sigma at this size.
Ens    nsc  0  xcore.xap.ns  0  1
Evo    voc  0  vout          0  1
XMc10  voc  nsc  0  0  sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=8 ad=13.92 as=17.4 pd=97.16 ps=121.45

* The operating point starts the transient, which settles the integrating
* nodes of the clamp and the error amplifiers before the average is taken.
.control
set num_threads=1
save vin#branch vout evo#branch xcore.xap.ns
tran 2n 1.5u
meas tran isup avg i(vin) from=1u to=1.5u
meas tran iclamp avg i(evo) from=1u to=1.5u
meas tran nsrest avg v(xcore.xap.ns) from=1u to=1.5u
if nsrest lt 0.1
  echo "Error: xcore.xap.ns reads $&nsrest V, so the probe is not on the clamp gate"
end
meas tran vrest avg v(vout) from=1u to=1.5u
let analog_ua = -isup*1e6
let clamp_ua = -iclamp*1e6
let vout_mv = vrest*1000
echo "analog_ua = $&analog_ua"
echo "clamp_ua = $&clamp_ua"
echo "vout_mv = $&vout_mv"
.endc
.end
