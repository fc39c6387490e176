* amaldo wake-up load step testbench
* ----------------------------------------------------------------------------
* wake.sp   whole macro, 0 to 5 mA step 2 us after EN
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

* One tenth of the load, 10 ns edges: rise 2 us after EN, release 2 us later
Iset    0     set   PWL(0 0  2.1u 0  2.11u 0.5m  4.1u 0.5m  4.11u 0)

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Vsense  vout  vload 0
Xload   vload 0     set   bench_load

.control
set num_threads=1
save vout vsense#branch
tran 5n 5.6u
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(vout) i(vsense)
.endc
.end
