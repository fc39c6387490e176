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

* One tenth of the load, 10 ns edges: rise at 3 us, release at 7 us, rise
* again 2 us and 0.3 us after a release.
Iset    0     set   PWL(0 0  3u 0  3.01u 0.5m  7u 0.5m  7.01u 0
+                   9u 0  9.01u 0.5m  10u 0.5m  10.01u 0  10.3u 0  10.31u 0.5m)

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Vsense  vout  vload 0
Xload   vload 0     set   bench_load

.control
set num_threads=1
save vout vsense#branch
tran 5n 11.3u
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) i(vsense)
.endc
.end
