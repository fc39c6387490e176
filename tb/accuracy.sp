* amaldo accuracy testbench
* ----------------------------------------------------------------------------
* accuracy.sp   whole macro, untrimmed error at 1 and 5 mA
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cosim.spice
.include $ROOT/tb/load.spice

* EN is high from the start, so the operating point is the settled state
* at 1 mA with the code at zero.
Vin     vin   0     {vdd}
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clks  clk   50
Ven     ens   0     DC {vdd}
Ren     ens   en    50
Iset    0     set   PWL(0 0.1m  2u 0.1m  2.01u 0.5m)

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Xload   vout  0     set   bench_load

.control
set num_threads=1
save vout
tran 5n 5.5u
set wr_singlescale
set wr_vecnames
wrdata accuracy.txt v(vout)
.endc
.end
