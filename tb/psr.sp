* amaldo supply rejection testbench
* ----------------------------------------------------------------------------
* psr.sp   whole macro at 5 mA, 50 mVpp at 1 MHz on VIN
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cosim.spice
.include $ROOT/tb/load.spice

* The code walks up to 5 mA before the ripple starts at 4 us.
Vin     vin   0     SIN({vdd} 25m 1meg 4u)
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clks  clk   50
Ven     ens   0     DC {vdd}
Ren     ens   en    50
Iset    0     set   DC 0.5m

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Xload   vout  0     set   bench_load

.control
set num_threads=1
save vout vin
tran 5n 8u
set wr_singlescale
set wr_vecnames
wrdata psr.txt v(vout) v(vin)
.endc
.end
