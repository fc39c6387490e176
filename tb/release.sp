* amaldo light-load release testbench
* ----------------------------------------------------------------------------
* release.sp   whole macro, 1 to 5 mA and back to 1 mA
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cosim.spice
.include $ROOT/tb/load.spice
.include $ROOT/tb/drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

Vin     vin   0     {vdd}
Vdrv    vdrv  0     {vdd}
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE({vdd} 0 0 1n 1n 49n 100n)
Xclk    clks  clk   vdrv  0  bench_drive
Ven     ens   0     PWL(0 {vdd} 200n {vdd} 201n 0)
Xen     ens   en    vdrv  0  bench_drive

* Load of 1.00 mA at 1.4 V from the start, 5.00 mA from 3 us, 1.00 mA again
* from 6 us, 10 ns edges. The mirror alone is only within 2% of ten, and its
* ratio moves with its current, so each level is scaled by a copy of the
* mirror held at 1.4 V with that level's input.
Vstep   shape 0     PWL(0 1  3u 1  3.01u 5  6u 5  6.01u 1)
Bset    0     set   I = (5 - v(shape)) / 4 * 0.1m * 1m / max(-i(vcal1), 0.2m)
+                     + (v(shape) - 1) / 4 * 0.5m * 5m / max(-i(vcal5), 1m)
Ical1   0     calset1  DC 0.1m
Vcal1   calout1 0   DC 1.4
Xcal1   calout1 0   calset1 bench_load
Ical5   0     calset5  DC 0.5m
Vcal5   calout5 0   DC 1.4
Xcal5   calout5 0   calset5 bench_load

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Vsense  vout  vload 0
Xload   vload 0     set   bench_load

.control
set num_threads=1
save vout vref vsense#branch
tran 5n 9u

* Error from 2 to 3 us after the release
meas tran vout_max max v(vout) from=8u to=9u
meas tran vout_min min v(vout) from=8u to=9u
meas tran iload avg i(vsense) from=8u to=9u
meas tran vref_mean avg v(vref) from=8u to=9u
let error_mv = 1e3 * max(abs(vout_max - vref_mean), abs(vout_min - vref_mean))
let ripple_mvpp = 1e3 * (vout_max - vout_min)
let iload_ma = 1e3 * iload
echo "error_mv = $&error_mv"
echo "ripple_mvpp = $&ripple_mvpp"
echo "iload_ma = $&iload_ma"
.endc
.end
