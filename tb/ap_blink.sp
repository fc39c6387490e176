* ldo_core through EN low briefly, and through its first wake-up
* ----------------------------------------------------------------------------
* ap_blink.sp   EN rising from rest, then low for a while and high again
* ----------------------------------------------------------------------------
* 2 us after EN returns, the start-up time, a 0 to 5 mA step in 10 ns tests
* that the stage is ready for a load again, droop boost armed. The figures
* of the return without load are taken before that step.

.param toff=300n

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

* EN rises at 0.2 us from rest and falls at 4 us for toff, 1 ns edges
Vena   ena_s  0  PWL(0 0  0.2u 0  0.201u {vdd}  4u {vdd}  4.001u 0  {4u + toff} 0  {4.001u + toff} {vdd})
Rena   ena_s  ena  50
Venb   enb_s  0  PWL(0 {vdd}  0.2u {vdd}  0.201u 0  4u 0  4.001u {vdd}  {4u + toff} {vdd}  {4.001u + toff} 0)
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

* the top level's VOUT pull-down
XMpd   vout  enb  0  0  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xload  vout 0  set  bench_load
Iset   0    set  PWL(0 0  {4.001u + toff + 2u} 0  {4.011u + toff + 2u} 0.5m)

* EN's return as a node that the control section can read
Vback  tback  0  {4.001u + toff}
Vstep  tstep  0  {4.001u + toff + 2u}

.control
set num_threads=1
save tback tstep vin#branch vout xcore.xap.ns
tran 1n 8u
let isupply = -i(vin)

* first wake-up
meas tran iwpk max isupply from=0.2u to=3.5u
meas tran vwpk max v(vout) from=0.2u to=3.5u
meas tran nwpk max v(xcore.xap.ns) from=0.2u to=3.5u

* EN low for toff, then high, up to the load step 2 us later
let back = v(tback)[0]
let step = v(tstep)[0]
let settled = step - 0.5u
meas tran vback find v(vout) at=$&back
meas tran vbmin min v(vout) from=$&back to=$&step
meas tran ibpk max isupply from=$&back to=$&step
meas tran nbpk max v(xcore.xap.ns) from=$&back to=$&step
meas tran vbend avg v(vout) from=$&settled to=$&step

* the load step
meas tran vstep find v(vout) at=$&step
meas tran vsmin min v(vout) from=$&step to=8u

let wake_peak_ma = iwpk*1e3
let wake_max_mv = vwpk*1e3
let wake_clamp_gate_mv = nwpk*1e3
let blink_peak_ma = ibpk*1e3
let blink_dip_mv = (vback - vbmin)*1e3
if blink_dip_mv < 0
  let blink_dip_mv = 0
end
let blink_back_mv = vback*1e3
let blink_clamp_gate_mv = nbpk*1e3
let blink_end_mv = vbend*1e3
let blink_step_mv = (vstep - vsmin)*1e3
echo "wake_peak_ma = $&wake_peak_ma"
echo "wake_max_mv = $&wake_max_mv"
echo "wake_clamp_gate_mv = $&wake_clamp_gate_mv"
echo "blink_peak_ma = $&blink_peak_ma"
echo "blink_dip_mv = $&blink_dip_mv"
echo "blink_back_mv = $&blink_back_mv"
echo "blink_clamp_gate_mv = $&blink_clamp_gate_mv"
echo "blink_end_mv = $&blink_end_mv"
echo "blink_step_mv = $&blink_step_mv"
.endc
.end
