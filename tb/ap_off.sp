* ldo_core powered down from regulation
* ----------------------------------------------------------------------------
* ap_off.sp   EN falling at a load, supply current after it
* ----------------------------------------------------------------------------

.param iload=1m
.param release=0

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

* EN falls at 1 us, 1 ns edges
Vena   ena_s  0  PWL(0 {vdd}  1u {vdd}  1.001u 0)
Rena   ena_s  ena  50
Venb   enb_s  0  PWL(0 0  1u 0  1.001u {vdd})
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

* One tenth of the load. With release set it falls 20 ns before EN, with a
* 10 ns edge, and otherwise it stays on while VOUT collapses.
Xload  vout 0  set  bench_load
Iset   0    set  PWL(0 {iload/10}  0.97u {iload/10}  0.98u {iload/10*(1 - release)})

.control
set num_threads=1
save vin#branch vout
tran 1n 4.5u
let isupply = -i(vin)

* supply before EN falls, its peak after, and what is left 2 to 3 us later
meas tran ion avg isupply from=0.5u to=0.95u
meas tran ipk max isupply from=1u to=4.5u
meas tran ioff avg isupply from=3u to=4u
meas tran vend avg v(vout) from=3u to=4u
let on_ma = ion*1e3
let off_peak_ma = ipk*1e3
let off_ua = ioff*1e6
let vout_off_mv = vend*1e3
echo "on_ma = $&on_ma"
echo "off_peak_ma = $&off_peak_ma"
echo "off_ua = $&off_ua"
echo "vout_off_mv = $&vout_off_mv"
.endc
.end
