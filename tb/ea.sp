* ldo_ea testbench
* ----------------------------------------------------------------------------
* ea.sp   error amplifier gain, slew, offset and recovery
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_ea.spice

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

.param work = 1.2

Vvin    vin    0  {vdd}
Vref    vrefs  0  {vref}

* EA supplies, kept apart so that their currents read the amplifiers alone
Vsupa   vina   0  {vdd}
Vsupb   vinb   0  {vdd}

Vena    enas   0  {vdd}
Venb    enbs   0  0
Rena    enas   enaa  50
Renb    enbs   enba  50

* Enable edge for the transient copy, with its bias current switched alike
Venab   enabs  0  PWL(0 0 200n 0 205n {vdd})
Venbb   enbbs  0  PWL(0 {vdd} 200n {vdd} 205n 0)
Renab   enabs  enab  50
Renbb   enbbs  enbb  50

Ibiasa  vin    nbiasa  1u
Ibiasb  vin    nbiasb  PWL(0 0 200n 0 205n 1u)
XMbiasa nbiasa nbiasa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbiasb nbiasb nbiasb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Copy A: operating point and open loop
* ----------------------------------------------------------------------------

Rrefa   vrefs  inpa  10k
xa      vina   0  inpa  inna  outa  nbiasa  enaa  enba  ldo_ea

* Next stage: C_B and the level-shift follower with its 3 uA sink
XCba    outa   0  sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=4
XMfola  vin    outa  vseta  0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsnka  vseta  nbiasa 0  0  sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Level-shift servo
* The bench stands in for the AP loop with an ideal shift of vref - work, so
* the EA output settles at the working level that the follower and M2 need.
Bshifta vfba   0  V = v(outa) + {vref} - {work}

* Loop closed for DC through L, opened for AC
Rfba    vfba   fbla  100
Lfba    fbla   inna  1e9
Vaca    acs    0  0 ac 1
Caca    acs    inna  1

* ----------------------------------------------------------------------------
* Copy B: start-up, slew and recovery
* ----------------------------------------------------------------------------

Rrefb   vrefs  inpb  10k
xb      vinb   0  inpb  innb  outb  nbiasb  enab  enbb  ldo_ea

XCbb    outb   0  sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=4
XMfolb  vin    outb  vsetb  0  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsnkb  vsetb  nbiasb 0  0  sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Bshiftb vfbb   0  V = v(outb) + {vref} - {work}

* Held-high output
* From 3 to 5 us inn is held 150 mV above vref, as vout is after a load
* release while the array still conducts, and then handed back to the loop.
Vhold   hold   0  PWL(0 0 3u 0 3.01u 1 5u 1 5.01u 0)
Bholdb  fbsb   0  V = v(vfbb) + v(hold)*({vref} + 0.15 - v(vfbb))
Rfbb    fbsb   innb  100

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(outa) v(outb) v(inpa) v(inna) v(xa.tail) v(xa.mirror) i(Vsupa) i(Vsupb)

* Working point
op
let out_margin_mv = 1000*(v(outa) - v(xa.tail))
let vds_in_mv     = 1000*(v(xa.mirror) - v(xa.tail))
let offset_mv     = 1000*(v(inpa) - v(inna))
let iq_ua         = -1e6*i(Vsupa)
echo "out_margin_mv = $&out_margin_mv"
echo "vds_in_mv = $&vds_in_mv"
echo "offset_mv = $&offset_mv"
echo "iq_ua = $&iq_ua"

* Gain and unity-gain frequency
ac dec 20 10 1e9
let gain = db(v(outa))
meas ac gain_db find gain at=100
meas ac gbw_hz when gain=0
let gbw_mhz = gbw_hz/1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"

* Start-up, held-high output and recovery
* Rising slew is read on the start-up edge from work - 0.3 to work - 0.1 V,
* below the level where the loop error starts to cut the output current.
* Falling slew is read from work - 0.05 to work - 0.2 V, above the tail node
* where the held-high input side leaves saturation.
tran 2n 8u
meas tran work_v find v(outb) at=2.9u
let rise_from = work_v - 0.3
let rise_to   = work_v - 0.1
let fall_from = work_v - 0.05
let fall_to   = work_v - 0.2
meas tran rise_start when v(outb)=rise_from rise=1 td=200n
meas tran rise_end   when v(outb)=rise_to   rise=1 td=200n
meas tran fall_start when v(outb)=fall_from fall=1 td=3u
meas tran fall_end   when v(outb)=fall_to   fall=1 td=3u
let slew_rise = 0.2/(rise_end - rise_start)/1e6
let slew_fall = 0.15/(fall_end - fall_start)/1e6
let slew_v_per_us = slew_rise
if slew_fall < slew_rise
  let slew_v_per_us = slew_fall
end
echo "slew_v_per_us = $&slew_v_per_us"

* Power-down current, before the enable edge
meas tran ipd avg i(Vsupb) from=100n to=200n
let ipd_ua = -1e6*ipd
echo "ipd_ua = $&ipd_ua"

* A release that never settles reads as the whole time left in the run
let error = abs(v(outb) - work_v)
meas tran error_end find error at=8u
meas tran settled when error=0.01 cross=last td=5u
let recovery_ns = 1e9*(settled - 5u)
if error_end > 0.01
  let recovery_ns = 3000
end
echo "recovery_ns = $&recovery_ns"
.endc

.end
