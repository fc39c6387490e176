* ldo_bias testbench
* ----------------------------------------------------------------------------
* bias.sp   reference current, bias lines, settling and power-down
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------

Vvin    vin    0  {vdd}
Vref    vrefs  0  {vref}
Rref    vrefs  vref  10k

* Enable rises at 0.5 us with 1 ns edges
Vena    enas   0  PWL(0 0 0.5u 0 0.501u {vdd})
Venb    enbs   0  PWL(0 {vdd} 0.5u {vdd} 0.501u 0)
Rena    enas   ena  50
Renb    enbs   enb  50

xdut    vin    0  vref  ena  enb  nbias  pbias  ldo_bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* Bench mirrors
* Each drain sits on its own source at mid-rail, and the pfet has a supply of
* its own, so the block current reads alone.
Vsink   sink   0  {vdd/2}
XMib30  sink   nbias  0  0  sky130_fd_pr__nfet_01v8 w=60 l=1 nf=30 ad=8.70 as=9.28 pd=68.7 ps=73.3
Vpsup   psup   0  {vdd}
Vsrc    src    0  {vdd/2}
XMip5   src    pbias  psup  psup  sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=1.74 as=2.32 pd=13.7 ps=18.3

* Rest of the gate load, 10 uA more of sinks
Vrest   rest   0  {vdd/2}
XMrest  rest   nbias  0  0  sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.90 as=3.48 pd=22.9 ps=27.5

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(nbias) v(pbias) i(Vvin) i(Vsink) i(Vsrc) @m.xdut.xmpass.msky130_fd_pr__pfet_01v8_lvt[id]

tran 1n 1.5u

* Power-down, before enable
meas tran ipd avg i(Vvin) from=0.3u to=0.5u
let ipd_ua = -1e6*ipd
echo "ipd_ua = $&ipd_ua"

* Enabled levels at the end of the run
meas tran nbias_v find v(nbias) at=1.5u
meas tran pbias_v find v(pbias) at=1.5u
meas tran iref find @m.xdut.xmpass.msky130_fd_pr__pfet_01v8_lvt[id] at=1.5u
meas tran ib30 find i(Vsink) at=1.5u
meas tran ip5 find i(Vsrc) at=1.5u
meas tran iq find i(Vvin) at=1.5u
let iref_ua = 1e6*iref
let ib30_ua = -1e6*ib30
let ip5_ua  = 1e6*ip5
let iq_ua   = -1e6*iq
echo "iref_ua = $&iref_ua"
echo "ib30_ua = $&ib30_ua"
echo "ip5_ua = $&ip5_ua"
echo "iq_ua = $&iq_ua"

* Settling, from the middle of the enable edge to the last exit from a 1% band
let nbias_error = abs(v(nbias)/nbias_v - 1)
meas tran settled when nbias_error=0.01 cross=last
let settle_ns = 1e9*(settled - 0.5005u)
echo "settle_ns = $&settle_ns"
.endc

.end
