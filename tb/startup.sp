* amaldo start-up testbench
* ----------------------------------------------------------------------------
* startup.sp   whole macro, EN rising at 1 mA
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cosim.spice
.include $ROOT/tb/load.spice

Vin     vin   0     {vdd}
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clks  clk   50
Ven     ens   0     PWL(0 0 200n 0 201n {vdd})
Ren     ens   en    50
Iset    0     set   DC 0.1m

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Xload   vout  0     set   bench_load

.control
set num_threads=1
save vout en
tran 5n 4u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(en)
.endc
.end
