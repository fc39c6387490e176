* ldo_array testbench: coarse steps, edges, fine unit and leakage
* ----------------------------------------------------------------------------
* array.sp   coarse steps, edges, fine unit and leakage
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------------
.include $ROOT/tb/drive.spice

* Each input comes from a bench driver on its own supply, so the array sees
* the real output levels and Vin carries the array's current alone.

* ----------------------------------------------------------------------------
* Supplies and output
* ----------------------------------------------------------------------------
Vin    vin   0  {vdd}
Vdrv   vdrv  0  {vdd}
Rhold  vout  hold  0.1
Vhold  hold  0  1.4

* nbias as ldo_bias gives it, 2.25 uA into a diode of 4.5/1
Inb    vdrv  nbias  2.25u
XMnb   nbias nbias  0  0  sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.31 as=1.31 pd=9.58 ps=9.58

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
* Swept as a DC voltage, one unit per volt, and decoded into thermometer code.
* The whole code n = 16 c + f is swept on its own source and split into
* coarse (wc) and fine (wf) parts.
* In the transient, with slow high, coarse unit 0 turns on at 0.1 us and off
* at 0.5 us. With slow low it turns on at 1.1 us, a borrow to fine 15 follows
* at 1.3 us, a carry back at 1.5 us, and it turns off at 1.6 us. Fine unit 0
* turns on at 1.7 us and off at 1.85 us. Four coarse units turn on at 2 us.
* cutoff rises 2 ns before 2.3 us, and slow rises as the code empties at
* 2.3 us, as in a clear.
Vcode  code  0  dc 0 pwl(0 0 0.1u 0 0.101u 1 0.5u 1 0.501u 0 1.1u 0 1.101u 1 1.3u 1 1.301u 0
+                        1.5u 0 1.501u 1 1.6u 1 1.601u 0 2u 0 2.001u 4 2.3u 4 2.301u 0)
Vfine  fine  0  dc 0 pwl(0 0 1.3u 0 1.301u 15 1.5u 15 1.501u 0 1.7u 0 1.701u 1 1.85u 1 1.851u 0)
Vslow  lslow 0  dc 0 pwl(0 0 1.0u 0 1.001u {vdd} 2.3u {vdd} 2.301u 0)
Vcut   lcut  0  dc {vdd} pwl(0 {vdd} 2.297u {vdd} 2.298u 0)
Vwhole whole 0  dc 0
Bwc    wc    0  v = floor((v(whole) + 0.5) / 16)
Bwf    wf    0  v = v(whole) - 16 * v(wc)
Xds    lslow slow vdrv 0 bench_drive
Xdcut  lcut cutoff vdrv 0 bench_drive
Blc0   lc0   0  v = {vdd} * u(0.5 - v(code) - v(wc))
Blc1   lc1   0  v = {vdd} * u(1.5 - v(code) - v(wc))
Blc2   lc2   0  v = {vdd} * u(2.5 - v(code) - v(wc))
Blc3   lc3   0  v = {vdd} * u(3.5 - v(code) - v(wc))
Blc4   lc4   0  v = {vdd} * u(4.5 - v(code) - v(wc))
Blc5   lc5   0  v = {vdd} * u(5.5 - v(code) - v(wc))
Blc6   lc6   0  v = {vdd} * u(6.5 - v(code) - v(wc))
Blc7   lc7   0  v = {vdd} * u(7.5 - v(code) - v(wc))
Blc8   lc8   0  v = {vdd} * u(8.5 - v(code) - v(wc))
Blc9   lc9   0  v = {vdd} * u(9.5 - v(code) - v(wc))
Blc10  lc10  0  v = {vdd} * u(10.5 - v(code) - v(wc))
Blc11  lc11  0  v = {vdd} * u(11.5 - v(code) - v(wc))
Blc12  lc12  0  v = {vdd} * u(12.5 - v(code) - v(wc))
Blc13  lc13  0  v = {vdd} * u(13.5 - v(code) - v(wc))
Blc14  lc14  0  v = {vdd} * u(14.5 - v(code) - v(wc))
Blc15  lc15  0  v = {vdd} * u(15.5 - v(code) - v(wc))
Blf0   lf0   0  v = {vdd} * u(0.5 - v(fine) - v(wf))
Blf1   lf1   0  v = {vdd} * u(1.5 - v(fine) - v(wf))
Blf2   lf2   0  v = {vdd} * u(2.5 - v(fine) - v(wf))
Blf3   lf3   0  v = {vdd} * u(3.5 - v(fine) - v(wf))
Blf4   lf4   0  v = {vdd} * u(4.5 - v(fine) - v(wf))
Blf5   lf5   0  v = {vdd} * u(5.5 - v(fine) - v(wf))
Blf6   lf6   0  v = {vdd} * u(6.5 - v(fine) - v(wf))
Blf7   lf7   0  v = {vdd} * u(7.5 - v(fine) - v(wf))
Blf8   lf8   0  v = {vdd} * u(8.5 - v(fine) - v(wf))
Blf9   lf9   0  v = {vdd} * u(9.5 - v(fine) - v(wf))
Blf10  lf10  0  v = {vdd} * u(10.5 - v(fine) - v(wf))
Blf11  lf11  0  v = {vdd} * u(11.5 - v(fine) - v(wf))
Blf12  lf12  0  v = {vdd} * u(12.5 - v(fine) - v(wf))
Blf13  lf13  0  v = {vdd} * u(13.5 - v(fine) - v(wf))
Blf14  lf14  0  v = {vdd} * u(14.5 - v(fine) - v(wf))

Xdc0   lc0   c0   vdrv  0  bench_drive
Xdc1   lc1   c1   vdrv  0  bench_drive
Xdc2   lc2   c2   vdrv  0  bench_drive
Xdc3   lc3   c3   vdrv  0  bench_drive
Xdc4   lc4   c4   vdrv  0  bench_drive
Xdc5   lc5   c5   vdrv  0  bench_drive
Xdc6   lc6   c6   vdrv  0  bench_drive
Xdc7   lc7   c7   vdrv  0  bench_drive
Xdc8   lc8   c8   vdrv  0  bench_drive
Xdc9   lc9   c9   vdrv  0  bench_drive
Xdc10  lc10  c10  vdrv  0  bench_drive
Xdc11  lc11  c11  vdrv  0  bench_drive
Xdc12  lc12  c12  vdrv  0  bench_drive
Xdc13  lc13  c13  vdrv  0  bench_drive
Xdc14  lc14  c14  vdrv  0  bench_drive
Xdc15  lc15  c15  vdrv  0  bench_drive
Xdf0   lf0   f0   vdrv  0  bench_drive
Xdf1   lf1   f1   vdrv  0  bench_drive
Xdf2   lf2   f2   vdrv  0  bench_drive
Xdf3   lf3   f3   vdrv  0  bench_drive
Xdf4   lf4   f4   vdrv  0  bench_drive
Xdf5   lf5   f5   vdrv  0  bench_drive
Xdf6   lf6   f6   vdrv  0  bench_drive
Xdf7   lf7   f7   vdrv  0  bench_drive
Xdf8   lf8   f8   vdrv  0  bench_drive
Xdf9   lf9   f9   vdrv  0  bench_drive
Xdf10  lf10  f10  vdrv  0  bench_drive
Xdf11  lf11  f11  vdrv  0  bench_drive
Xdf12  lf12  f12  vdrv  0  bench_drive
Xdf13  lf13  f13  vdrv  0  bench_drive
Xdf14  lf14  f14  vdrv  0  bench_drive

* ----------------------------------------------------------------------------
* Array
* ----------------------------------------------------------------------------
Xdut  vin 0 vout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 slow cutoff nbias
+ ldo_array

.control
set wr_singlescale
set wr_vecnames

* coarse codes 0 to 16, fine at 0
dc vcode 0 16 1
wrdata array_steps.txt i(vhold)
let coarse = i(vhold)
let coarse_mean = (coarse[16] - coarse[0]) / 16
set coarse_mean = "$&coarse_mean"
let vdd_level = v(vin)[0]
set vdd_level = "$&vdd_level"

* fine codes 0 to 15, coarse at 0
dc vfine 0 15 1
let fine = i(vhold)
let fine_step = (fine[15] - fine[0]) / 15
let fine_ua = 1e6 * fine_step
let fine_ratio = 16 * fine_step / $coarse_mean
echo "fine_ua = $&fine_ua"
echo "fine_ratio = $&fine_ratio"

* every code, 16 c + f up to (16, 15), so that each carry and borrow is a
* step of its own
dc vwhole 0 271 1
wrdata array_codes.txt i(vhold)

* Edges, 10 to 90% of the unit current, and the time from the code edge
* until the current is within 10% of its final value
tran 0.05n 2.6u
let iarr = i(vhold)
meas tran c_off find iarr at=0.09u
meas tran c_on find iarr at=0.49u
let c_10 = c_off + 0.1 * (c_on - c_off)
let c_90 = c_off + 0.9 * (c_on - c_off)
set c_10 = "$&c_10"
set c_90 = "$&c_90"
meas tran on_10 when iarr=$c_10 rise=1 td=0.1u
meas tran on_90 when iarr=$c_90 rise=1 td=0.1u
meas tran off_90 when iarr=$c_90 fall=1 td=0.5u
meas tran off_10 when iarr=$c_10 fall=1 td=0.5u
let coarse_on_ns = 1e9 * (on_90 - on_10)
let coarse_off_ns = 1e9 * (off_10 - off_90)
let coarse_on_done_ns = 1e9 * (on_90 - 0.1005u)
let coarse_off_done_ns = 1e9 * (off_10 - 0.5005u)
echo "coarse_on_ns = $&coarse_on_ns"
echo "coarse_off_ns = $&coarse_off_ns"
echo "coarse_on_done_ns = $&coarse_on_done_ns"
echo "coarse_off_done_ns = $&coarse_off_done_ns"

* Share of a step up that the decision 150 ns after the code edge sees,
* which bounds how far a walk of small units can overshoot
meas tran on_part find iarr at=0.2505u
let coarse_on_part = (on_part - c_off) / (c_on - c_off)
echo "coarse_on_part = $&coarse_on_part"
meas tran fast_10 when iarr=$c_10 rise=1 td=1.1u
meas tran fast_90 when iarr=$c_90 rise=1 td=1.1u
let coarse_fast_ns = 1e9 * (fast_90 - fast_10)
echo "coarse_fast_ns = $&coarse_fast_ns"
meas tran f_on find iarr at=1.84u
let f_10 = c_off + 0.1 * (f_on - c_off)
let f_90 = c_off + 0.9 * (f_on - c_off)
set f_10 = "$&f_10"
set f_90 = "$&f_90"
meas tran fon_10 when iarr=$f_10 rise=1 td=1.7u
meas tran fon_90 when iarr=$f_90 rise=1 td=1.7u
let fine_on_ns = 1e9 * (fon_90 - fon_10)
echo "fine_on_ns = $&fine_on_ns"

* Borrow and carry: the charge outside the two settled currents, in units
* of a coarse step for 1 ns
meas tran b_before find iarr at=1.29u
meas tran b_after find iarr at=1.49u
meas tran k_after find iarr at=1.59u
let step = c_on - c_off
let b_low = (b_before + b_after - abs(b_before - b_after)) / 2
let b_high = (b_before + b_after + abs(b_before - b_after)) / 2
let k_low = (b_after + k_after - abs(b_after - k_after)) / 2
let k_high = (b_after + k_after + abs(b_after - k_after)) / 2
let b_out = (abs(iarr - b_low) + abs(iarr - b_high) - (b_high - b_low)) / 2
let k_out = (abs(iarr - k_low) + abs(iarr - k_high) - (k_high - k_low)) / 2
meas tran b_charge integ b_out from=1.3u to=1.4u
meas tran k_charge integ k_out from=1.5u to=1.6u
let borrow_ns = 1e9 * b_charge / step
let carry_ns = 1e9 * k_charge / step
echo "borrow_ns = $&borrow_ns"
echo "carry_ns = $&carry_ns"

* Clear of four units, 90 to 10% of their current, from the code edge
meas tran k_on find iarr at=2.29u
let k_90 = c_off + 0.9 * (k_on - c_off)
let k_10 = c_off + 0.1 * (k_on - c_off)
set k_90 = "$&k_90"
set k_10 = "$&k_10"
meas tran clear_90 when iarr=$k_90 fall=1 td=2.3u
meas tran clear_10 when iarr=$k_10 fall=1 td=2.3u
let clear_ns = 1e9 * (clear_10 - clear_90)
let clear_done_ns = 1e9 * (clear_10 - 2.3005u)
echo "clear_ns = $&clear_ns"
echo "clear_done_ns = $&clear_done_ns"

* all off, VOUT pulled to VSS and the bias off, as in power-down
alter vhold dc = 0
alter inb dc = 0
alter vslow dc = $vdd_level
op
let leak_ua = -1e6 * i(vin)
echo "leak_ua = $&leak_ua"
.endc

.end
