* ldo_core through a release whose array current fades within 300 ns
* ----------------------------------------------------------------------------
* ap_release.sp   release, then steps 0.3 us and 2 us after it
* ----------------------------------------------------------------------------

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
* Core, bias, comparator and load
* ----------------------------------------------------------------------------

Xbias  vin  0  vref  ena  enb  nbias  pbias  ldo_bias
Xcore  vin  0  vout  vref  x  xr  nbias  ena  enb  ldo_core
Xcmp   vin  0  xr  x  clk  up  nbias  pbias  ena  enb  ldo_comparator
Cw_x   x    0  10f
Cw_xr  xr   0  10f

Vsense vout  vload 0
Xload  vload 0  set  bench_load

* One tenth of the load, 10 ns edges: 5 mA, released at 2 us, back 0.3 us
* later, released at 4 us, back 2 us later.
Iset   0  set  PWL(0 0.5m  2u 0.5m  2.01u 0  2.3u 0  2.31u 0.5m
+                 4u 0.5m  4.01u 0  6u 0  6.01u 0.5m)

* The array's share of 5 mA, 3.5 mA, stands in for the array at its settled
* code. After each release it fades to 0 within 300 ns, as the controller's
* large-error path removes the coarse units. After each step it comes back
* over 1.5 us, so MPA carries the whole step at first.
Vforce vforce 0  {vdd + 1}
Iarray vforce vout PWL(0 3.5m  2.01u 3.5m  2.31u 0  2.32u 0  3.82u 3.5m
+                      4.01u 3.5m  4.31u 0  6.01u 0  7.51u 3.5m)

.control
set num_threads=1
save vout vsense#branch x xcore.eao xcore.xap.vset xcore.xap.ns xcore.xap.n1
tran 1n 7.5u
set wr_singlescale
set wr_vecnames
wrdata ap_release.txt v(vout) i(vsense)
wrdata ap_release_nodes.txt v(vout) v(x) v(xcore.eao) v(xcore.xap.vset) v(xcore.xap.ns) v(xcore.xap.n1)

* Level at 5 mA before the first release
meas tran vpre avg v(vout) from=1.5u to=2u

* Step 0.3 us after a release, and 2 us after one
meas tran vmin1 min v(vout) from=2.3u to=4u
meas tran vmin2 min v(vout) from=6u to=7.5u
let release_step_mv = (vpre - vmin1)*1000
let late_step_mv = (vpre - vmin2)*1000
echo "release_step_mv = $&release_step_mv"
echo "late_step_mv = $&late_step_mv"

* Deviation from the level before the release, from 1 us after the second
* release until the next step
meas tran vhi max v(vout) from=5u to=6u
meas tran vlo min v(vout) from=5u to=6u
let release_settle_mv = max(abs(vhi - vpre), abs(vlo - vpre))*1000
echo "release_settle_mv = $&release_settle_mv"
.endc
.end
