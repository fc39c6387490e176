* ldo_array testbench: coarse steps, fine unit and leakage
* ----------------------------------------------------------------------------
* array.sp   coarse steps, fine unit and leakage
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Controller outputs
* ----------------------------------------------------------------------------
* Each input comes from an inverter with the devices of the kit's
* sky130_fd_sc_hd__inv_1 on its own supply, so the array sees the real
* output levels and Vin carries the array's current alone. The logic source
* ahead of the inverter is inverted.
.subckt bench_drive in out vdrv vss
XMn  out  in  vss   vss   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMp  out  in  vdrv  vdrv  sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends bench_drive

* ----------------------------------------------------------------------------
* Supplies and output
* ----------------------------------------------------------------------------
Vin    vin   0  {vdd}
Vdrv   vdrv  0  {vdd}
Rhold  vout  hold  0.1
Vhold  hold  0  1.4

* ----------------------------------------------------------------------------
* Code
* ----------------------------------------------------------------------------
* Swept as a DC voltage, one unit per volt, and decoded into thermometer code
Vcode  code  0  0
Vfine  fine  0  0
Blc0   lc0   0  v = {vdd} * u(0.5 - v(code))
Blc1   lc1   0  v = {vdd} * u(1.5 - v(code))
Blc2   lc2   0  v = {vdd} * u(2.5 - v(code))
Blc3   lc3   0  v = {vdd} * u(3.5 - v(code))
Blc4   lc4   0  v = {vdd} * u(4.5 - v(code))
Blc5   lc5   0  v = {vdd} * u(5.5 - v(code))
Blc6   lc6   0  v = {vdd} * u(6.5 - v(code))
Blc7   lc7   0  v = {vdd} * u(7.5 - v(code))
Blc8   lc8   0  v = {vdd} * u(8.5 - v(code))
Blc9   lc9   0  v = {vdd} * u(9.5 - v(code))
Blc10  lc10  0  v = {vdd} * u(10.5 - v(code))
Blc11  lc11  0  v = {vdd} * u(11.5 - v(code))
Blc12  lc12  0  v = {vdd} * u(12.5 - v(code))
Blc13  lc13  0  v = {vdd} * u(13.5 - v(code))
Blc14  lc14  0  v = {vdd} * u(14.5 - v(code))
Blc15  lc15  0  v = {vdd} * u(15.5 - v(code))
Blf0   lf0   0  v = {vdd} * u(0.5 - v(fine))
Blf1   lf1   0  v = {vdd} * u(1.5 - v(fine))
Blf2   lf2   0  v = {vdd} * u(2.5 - v(fine))
Blf3   lf3   0  v = {vdd} * u(3.5 - v(fine))
Blf4   lf4   0  v = {vdd} * u(4.5 - v(fine))
Blf5   lf5   0  v = {vdd} * u(5.5 - v(fine))
Blf6   lf6   0  v = {vdd} * u(6.5 - v(fine))
Blf7   lf7   0  v = {vdd} * u(7.5 - v(fine))
Blf8   lf8   0  v = {vdd} * u(8.5 - v(fine))
Blf9   lf9   0  v = {vdd} * u(9.5 - v(fine))
Blf10  lf10  0  v = {vdd} * u(10.5 - v(fine))
Blf11  lf11  0  v = {vdd} * u(11.5 - v(fine))
Blf12  lf12  0  v = {vdd} * u(12.5 - v(fine))
Blf13  lf13  0  v = {vdd} * u(13.5 - v(fine))
Blf14  lf14  0  v = {vdd} * u(14.5 - v(fine))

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
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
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

* fine codes 0 to 15, coarse at 0
dc vfine 0 15 1
let fine = i(vhold)
let fine_step = (fine[15] - fine[0]) / 15
let fine_ua = 1e6 * fine_step
let fine_ratio = 16 * fine_step / $coarse_mean
echo "fine_ua = $&fine_ua"
echo "fine_ratio = $&fine_ratio"

* all off, VOUT pulled to VSS as in power-down
alter vhold dc = 0
op
let leak_ua = -1e6 * i(vin)
echo "leak_ua = $&leak_ua"
.endc

.end
