* ldo_ap testbench: droop response, clamp and idle current
* ----------------------------------------------------------------------------
* ap.sp   FVF stage alone on the bench load
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_ap.spice
.include $ROOT/tb/load.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
* Vap feeds the stage alone, so its current is the stage's own
Vap    vap    0  {vdd}
Vaux   vaux   0  {vdd}
Vref   vref   0  {vref}

* 1 uA into each diode, as ldo_bias gives
Inb    vaux   nbias  1u
XMnb   nbias  nbias  0     0     sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipb    pbias  0      1u
XMpb   pbias  pbias  vaux  vaux  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vena   ena_s  0  {vdd}
Rena   ena_s  ena  1k
Venb   enb_s  0  0
Renb   enb_s  enb  1k

* ----------------------------------------------------------------------------
* EAO
* ----------------------------------------------------------------------------
* A slow bench amplifier sets VOUT to VREF at the operating point and then
* holds EAO through 1 MOhm and 1 nF, so the steps below see the stage alone.
Eea    eao_s  0  vref  vout  200
Rea    eao_s  eao  1Meg
Cea    eao    0    1n

* ----------------------------------------------------------------------------
* Stage, comparator load and bench load
* ----------------------------------------------------------------------------

Xdut   vap    0  vout  x  eao  nbias  ena  enb  ldo_ap

* the comparator is the next stage on X, idle with its clock low
Vxr    xr     0  0.8
Xcmp   vaux   0  xr  x  0  up  nbias  pbias  ena  enb  ldo_comparator

Xload  vout   0  set  bench_load

* One tenth of the load: 0 to 5 mA at 100 ns with a 10 ns edge, release at
* 600 ns with a 10 ns edge.
Iset   0      set  PWL(0 0  100n 0  110n 0.5m  600n 0.5m  610n 0)

* 4.5 mA forced into VOUT for 0.5 us with no load, as the array gives after
* a release until the controller removes its coarse units
Vforce vforce 0  {vdd + 1}
Iforce vforce vout PWL(0 0  1.5u 0  1.51u 4.5m  2u 4.5m  2.03u 0)

.nodeset v(vout)=1.4 v(eao)=1.2

.control
set num_threads=1
save vout x vap#branch
tran 0.05n 3.6u 0 0.5n

* Waveforms for the ringing check
set wr_singlescale
set wr_vecnames
wrdata ap.txt v(vout) v(x)

* Idle current and levels before the step
meas tran iq_a  avg vap#branch from=50n to=95n
meas tran v0    find v(vout) at=99n
meas tran x0    find v(x) at=99n
let iq_ua = -iq_a*1e6
echo "iq_ua = $&iq_ua"

* Droop and the settled stage at 5 mA
meas tran vmin  min v(vout) from=100n to=400n
meas tran v1    find v(vout) at=590n
meas tran x1    find v(x) at=590n
let ap_undershoot_mv = (v0 - vmin)*1000
let ap_gm_ms = 5/(v0 - v1)
echo "ap_undershoot_mv = $&ap_undershoot_mv"
echo "ap_gm_ms = $&ap_gm_ms"

* Time for X to fall 0.6 V, or 90 % of its settled fall where that is less
let xfall = 0.6
if 0.9*(x0 - x1) lt 0.6
  let xfall = 0.9*(x0 - x1)
end
let xt = x0 - xfall
meas tran tx when v(x)=xt fall=1 from=100n
let x_fall_ns = (tx - 100n)*1e9
echo "x_fall_ns = $&x_fall_ns"

* Release and clamp
* The forced current starts the release at 1.5 us. Settle is the largest
* deviation from the level before it, from 1 us after it to the end.
meas tran vmax  max v(vout) from=600n to=1.4u
meas tran v2    find v(vout) at=1.49u
meas tran vclmp max v(vout) from=1.5u to=2.03u
meas tran vhold find v(vout) at=2u
meas tran vlow  min v(vout) from=2u to=3.5u
meas tran vdev1 max v(vout) from=2.5u to=3.5u
meas tran vdev2 min v(vout) from=2.5u to=3.5u
let ap_overshoot_mv = (vmax - v0)*1000
let clamp_rise_mv = (vclmp - v2)*1000
let clamp_hold_mv = (vhold - v2)*1000
let clamp_dip_mv = (v2 - vlow)*1000
let clamp_settle_mv = max(abs(vdev1 - v2), abs(vdev2 - v2))*1000
echo "ap_overshoot_mv = $&ap_overshoot_mv"
echo "clamp_rise_mv = $&clamp_rise_mv"
echo "clamp_hold_mv = $&clamp_hold_mv"
echo "clamp_dip_mv = $&clamp_dip_mv"
echo "clamp_settle_mv = $&clamp_settle_mv"
.endc
.end
