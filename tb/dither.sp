* amaldo steady dither testbench
* ----------------------------------------------------------------------------
* dither.sp   whole macro, 5 mA held, then ramped across a boundary
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cosim.spice
.include $ROOT/tb/load.spice
.include $ROOT/tb/drive.spice

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* CLK and EN come from bench drivers. The code on which the dither settles
* depends on the clock's edges, so they are those of a logic output rather
* than of a 50 ohm source.

Vin     vin   0     {vdd}
Vdrv    vdrv  0     {vdd}
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE({vdd} 0 0 1n 1n 49n 100n)
Xclk    clks  clk   vdrv  0  bench_drive
Ven     ens   0     PWL(0 {vdd} 100n {vdd} 101n 0)
Xen     ens   en    vdrv  0  bench_drive

* Load of 5.00 mA at 1.4 V, 10 ns edge, 2 us after EN, held for 10 us and
* then ramped down to 3.5 mA over 10 us, more than the largest coarse unit
* at 1.98 V, so that the code crosses a coarse boundary. The mirror alone is
* only within 2% of ten, and 90 uA moves the dither by more than a fine
* step, so the sink's input is scaled by the ratio of a copy of the mirror
* held at 1.4 V with 0.5 mA in.
Vstep   shape 0     PWL(0 0  2.1u 0  2.11u 1  12.1u 1  22.1u 0.7)
Bset    0     set   I = v(shape) * 5m * 0.5m / max(-i(vcal), 1m)
Ical    0     calset  DC 0.5m
Vcal    calout 0    DC 1.4
Xcal    calout 0    calset bench_load

* ----------------------------------------------------------------------------
* Macro and load
* ----------------------------------------------------------------------------

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Vsense  vout  vload 0
Xload   vload 0     set   bench_load

.control
set num_threads=1
save vin vout vsense#branch
+ xdut.c0 xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.c8
+ xdut.c9 xdut.c10 xdut.c11 xdut.c12 xdut.c13 xdut.c14 xdut.c15
+ xdut.f0 xdut.f1 xdut.f2 xdut.f3 xdut.f4 xdut.f5 xdut.f6 xdut.f7 xdut.f8
+ xdut.f9 xdut.f10 xdut.f11 xdut.f12 xdut.f13 xdut.f14
tran 5n 22.1u

* Steady dither over the last 2 us of the hold
meas tran vout_max max v(vout) from=10.1u to=12.1u
meas tran vout_min min v(vout) from=10.1u to=12.1u
meas tran iload avg i(vsense) from=10.1u to=12.1u
let ripple_mvpp = 1e3 * (vout_max - vout_min)
let iload_ma = 1e3 * iload
echo "ripple_mvpp = $&ripple_mvpp"
echo "iload_ma = $&iload_ma"

* The same while the load falls 0.15 mA/us, from 1 us into the ramp, about
* five clock cycles for each fine step at 1.98 V
meas tran sweep_max max v(vout) from=13.1u to=22.1u
meas tran sweep_min min v(vout) from=13.1u to=22.1u
let ripple_sweep_mvpp = 1e3 * (sweep_max - sweep_min)
echo "ripple_sweep_mvpp = $&ripple_sweep_mvpp"

* Code n = 16 c + f over both windows, read from the array's inputs
let coarse = v(xdut.c0) + v(xdut.c1) + v(xdut.c2) + v(xdut.c3) + v(xdut.c4)
+ + v(xdut.c5) + v(xdut.c6) + v(xdut.c7) + v(xdut.c8) + v(xdut.c9) + v(xdut.c10)
+ + v(xdut.c11) + v(xdut.c12) + v(xdut.c13) + v(xdut.c14) + v(xdut.c15)
let fine = v(xdut.f0) + v(xdut.f1) + v(xdut.f2) + v(xdut.f3) + v(xdut.f4)
+ + v(xdut.f5) + v(xdut.f6) + v(xdut.f7) + v(xdut.f8) + v(xdut.f9) + v(xdut.f10)
+ + v(xdut.f11) + v(xdut.f12) + v(xdut.f13) + v(xdut.f14)
let code = (16 * coarse + fine) / v(vin)
meas tran code_lo min code from=10.1u to=12.1u
meas tran code_hi max code from=10.1u to=12.1u
let code_min = floor(code_lo + 0.5)
let code_max = floor(code_hi + 0.5)
echo "code_min = $&code_min"
echo "code_max = $&code_max"
meas tran sweep_lo min code from=13.1u to=22.1u
meas tran sweep_hi max code from=13.1u to=22.1u
let sweep_code_min = floor(sweep_lo + 0.5)
let sweep_code_max = floor(sweep_hi + 0.5)
echo "sweep_code_min = $&sweep_code_min"
echo "sweep_code_max = $&sweep_code_max"
.endc
.end
