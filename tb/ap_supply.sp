* ldo_core at 5 mA through a fast supply step
* ----------------------------------------------------------------------------
* ap_supply.sp   VIN from 1.98 to 1.62 V and back in 10 ns, 5 mA
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/ldo_bias.spice
.include $ROOT/spice/ldo_comparator.spice
.include $ROOT/spice/ldo_array.spice
.include $ROOT/tb/load.spice

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

* The step spans the whole supply range whatever the corner's own VIN.
Vin    vin    0  PWL(0 1.98  2u 1.98  2.01u 1.62  4u 1.62  4.01u 1.98)
Vrefs  vrefs  0  {vref}
Rref   vrefs  vref  10k

Vena   ena_s  0  PWL(0 1.98  2u 1.98  2.01u 1.62  4u 1.62  4.01u 1.98)
Rena   ena_s  ena  50
Venb   enb_s  0  0
Renb   enb_s  enb  50
Vclk   clk_s  0  0
Rclk   clk_s  clk  50

* array code 0, so MPA carries the whole load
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
Iset   0    set  0.5m

.control
set num_threads=1
save vout
tran 1n 6u

* level before the step, then the extremes through both edges
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran vlo min v(vout) from=2u to=6u
meas tran vhi max v(vout) from=2u to=6u
let supply_dip_mv = (vpre - vlo)*1e3
let supply_rise_mv = (vhi - vpre)*1e3
let supply_pre_mv = vpre*1e3
echo "supply_dip_mv = $&supply_dip_mv"
echo "supply_rise_mv = $&supply_rise_mv"
echo "supply_pre_mv = $&supply_pre_mv"
.endc
.end
