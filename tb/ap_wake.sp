* amaldo wake-up load step testbench
* ----------------------------------------------------------------------------
* ap_wake.sp   whole macro, 5 mA step 2 us after EN, then releases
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

* One tenth of the load, 10 ns edges: rise 2 us after EN, release, rise
* 0.3 us after it, release, rise 2 us after that.
Iset    0     set   PWL(0 0  2.1u 0  2.11u 0.5m  4.6u 0.5m  4.61u 0
+                   4.9u 0  4.91u 0.5m  6.4u 0.5m  6.41u 0  8.4u 0  8.41u 0.5m)

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Vsense  vout  vload 0
Xload   vload 0     set   bench_load

.control
set num_threads=1
save vout vsense#branch xdut.x xdut.xr xdut.xcore.eao xdut.xcore.xap.vset
save xdut.xcore.xap.n1 xdut.xcore.xap.gp xdut.xcore.xap.gn xdut.xcore.xap.ns
tran 1n 10.4u
set wr_singlescale
set wr_vecnames
wrdata ap_wake.txt v(vout) i(vsense)
wrdata ap_wake_nodes.txt v(vout) v(xdut.x) v(xdut.xr) v(xdut.xcore.eao) v(xdut.xcore.xap.vset)
+ v(xdut.xcore.xap.n1) v(xdut.xcore.xap.gp) v(xdut.xcore.xap.gn) v(xdut.xcore.xap.ns)
.endc
.end
