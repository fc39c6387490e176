* amaldo load step testbench
* ----------------------------------------------------------------------------
* load_step.sp   whole macro, 0 to 5 mA steps and releases
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cosim.spice
.include $ROOT/tb/load.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vin     vin   0     {vdd}
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clks  clk   50
Ven     ens   0     PWL(0 0 100n 0 101n {vdd})
Ren     ens   en    50

* One tenth of the load, 10 ns edges: rise at 4 us, release at 8 us, rise
* again 2 us and 0.3 us after a release.
Iset    0     set   PWL(0 0  4u 0  4.01u 0.5m  8u 0.5m  8.01u 0
+                   10u 0  10.01u 0.5m  11u 0.5m  11.01u 0  11.3u 0  11.31u 0.5m)

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Vsense  vout  vload 0
Xload   vload 0     set   bench_load

.control
set num_threads=1
save vout vsense#branch xdut.x xdut.xr
tran 5n 12.3u
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) i(vsense)

* Pass gate against the replica gate at 5 mA, over the microsecond before
* the release. The integrator dithers X about XR, so MPA then sits at its set
* current. Both nets are ports of the core, so they keep their names when the
* core is extracted.
meas tran x_mean avg v(xdut.x) from=7u to=8u
meas tran xr_mean avg v(xdut.xr) from=7u to=8u
let x_xr_mv = 1e3 * (x_mean - xr_mean)
echo "x_xr_mv = $&x_xr_mv"
.endc
.end
