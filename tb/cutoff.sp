* ldo_cutoff testbench: threshold, delay and current
* ----------------------------------------------------------------------------
* cutoff.sp   threshold, delay and current
* ----------------------------------------------------------------------------

.param xr_level=0.7 cut_level=1.2 en=1
.param t1=1u t2=11u t3=11.01u t4=21u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Vaux feeds the bench parts, so Vin carries the detector's current alone
Vin    vin    0  {vdd}
Vaux   vaux   0  {vdd}

Vena   ena_s  0  {en*vdd}
Rena   ena_s  ena  1k

* ----------------------------------------------------------------------------
* Pass-gate levels
* ----------------------------------------------------------------------------
* One finger of MPA with its drain at VOUT. A DC sweep of its gate gives the
* replica level (15 uA, the set current of 1.5 mA over 100 fingers) and the
* cut-off level (1% of that), and maps any gate level back to a share of the
* set current.
Vg     g      0  1
Vfin   fd     0  1.4
XMfin  fd     g  vaux  vaux  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* XR is a quiet node with 1 pF of damping. X is driven through the damping
* resistance of the pass gate, and ramps over 10 us or steps in 10 ns.
Vxr    xr_s   0  {en*xr_level + (1-en)*vdd}
Rxr    xr_s   xr   50k
Cxr    xr     vin  1p
Vx     x_s    0  pwl(0 {en*xr_level + (1-en)*vdd} {t1} {en*xr_level + (1-en)*vdd}
+                    {t2} {en*cut_level + (1-en)*vdd} {t3} {en*cut_level + (1-en)*vdd}
+                    {t4} {en*xr_level + (1-en)*vdd})
Rx     x_s    x    5k
Cx     x      vin  0.5p

* ----------------------------------------------------------------------------
* Detector and load
* ----------------------------------------------------------------------------
Xdut   vin 0 x xr cutoff ena  ldo_cutoff

* the controller's input, three gates in the array and the wires to both
Cload  cutoff 0  20f

.control
save v(x) v(cutoff) vin#branch vfin#branch

* levels of the pass gate
dc vg 0.2 2 1m
meas dc xr_set when i(vfin)=15u
meas dc x_cut when i(vfin)=0.15u
set dc_plot = $curplot
set xr_v = "$&xr_set"
set cut_v = "$&x_cut"
alterparam xr_level = $xr_v
alterparam cut_level = $cut_v
reset

* threshold: X rises from the set level to cut-off over 10 us, and back
op
let half = 0.5 * v(vin)
set half = "$&half"
tran 5n 21u
meas tran x_on find v(x) when v(cutoff)=$half rise=1
meas tran x_off find v(x) when v(cutoff)=$half fall=1 td=11u
meas tran isup avg i(vin) from=0.2u to=0.9u
let iq_ua = -1e6 * isup
echo "iq_ua = $&iq_ua"
set on_v = "$&x_on"
set off_v = "$&x_off"
setplot $dc_plot
meas dc i_on find i(vfin) at=$on_v
meas dc i_off find i(vfin) at=$off_v
let share_on = i_on / 15u
let share_off = i_off / 15u
echo "share = $&share_on"
echo "share_release = $&share_off"

* delay: X steps to cut-off at 1 us and back at 1.5 us
alterparam t2 = 1.01u
alterparam t3 = 1.5u
alterparam t4 = 1.51u
reset
tran 0.1n 2u
let x_mid = ($xr_v + $cut_v) / 2
set x_mid = "$&x_mid"
meas tran t_cut_x when v(x)=$x_mid rise=1
meas tran t_cut when v(cutoff)=$half rise=1
meas tran t_back_x when v(x)=$x_mid fall=1
meas tran t_back when v(cutoff)=$half fall=1
let delay_ns = 1e9 * (t_cut - t_cut_x)
let release_ns = 1e9 * (t_back - t_back_x)
echo "delay_ns = $&delay_ns"
echo "release_ns = $&release_ns"

* power-down
alterparam en = 0
reset
tran 5n 500n
meas tran out_max max v(cutoff) from=200n to=500n
meas tran ipd avg i(vin) from=200n to=500n
let pd_out_v = out_max
let pd_na = -1e9 * ipd
echo "pd_out_v = $&pd_out_v"
echo "pd_na = $&pd_na"
.endc

.end
