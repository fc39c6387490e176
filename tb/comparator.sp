* ldo_comparator testbench: offset, kickback, decision time and current
* ----------------------------------------------------------------------------
* comparator.sp   offset, kickback, decision time and current
* ----------------------------------------------------------------------------

.param ramp=1 step=0 offset=0 en=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* Vaux feeds the bench parts, so Vin carries the comparator's current alone
Vin    vin    0  {vdd}
Vaux   vaux   0  {vdd}

* ----------------------------------------------------------------------------
* Bias and enable
* ----------------------------------------------------------------------------
* 1 uA into each diode, as ldo_bias gives. In power-down the currents stop,
* so pbias rises to VIN and nbias falls to VSS.
Ipb    pbias  0      {en*1u}
XMpb   pbias  pbias  vaux  vaux  sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Inb    vaux   nbias  {en*1u}
XMnb   nbias  nbias  0     0     sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

Vena   ena_s  0  {en*vdd}
Rena   ena_s  ena  1k
Venb   enb_s  0  {(1-en)*vdd}
Renb   enb_s  enb  1k

* ----------------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------------
* 10 MHz, rising at 20 ns + k * 100 ns, 1 ns edges, through 50 Ohm
Vclk   clk_s  0  pulse(0 {vdd} 20n 1n 1n 49n 100n)
Rclk   clk_s  clk  50

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* The pass-gate level is the gate of one MPA finger (the shape of MPR) with
* its drain at VOUT, carrying the replica's current VREF/RR + 3 uA through a
* copy of RR. A bench integrator servoes the gate, so the inputs sit where X
* and XR sit in the macro at every corner (about 0.37 V at ss_cold).
XMlev  dlev   servo  vaux   vaux  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vdlev  dlev   0      {vref}
XRset  rset   0      0      sky130_fd_pr__res_high_po w=0.35 l=115.5
Vrset  rset   0      {vref}
Fmpr   0      servo  Vdlev  1
Fset   servo  0      Vrset  -1
Iibr   servo  0      3u
Cservo servo  0      1n
Rservo servo  0      1G
Elev   level  0      servo  0  1

* x on inn, the FVF gate seen through its own impedance
Rx     level  x  20k
Cx     x      vin  0.5p

* xr on inp, with the ramp or the +-1 mV square in series. The ramp runs up
* and back down, 0.5 mV per decision, and the offset is the mean of the two
* flips, which takes out the quantization and any memory of the last
* decision. The square turns on clock falling edges, so each decision sees a
* settled input of the other sign and the output toggles every period.
Vramp  r1     level  pwl(0 {-20m*ramp} 1u {-20m*ramp} 9u {20m*ramp} 17u {-20m*ramp})
Vstep  r2     r1     pulse({offset-1m*step} {offset+1m*step} 70n 1n 1n 99n 200n)
Rxr    r2     xr  20k
Cxr    xr     vin  0.5p

* disturbance of x against its source
Ekick  kick   0  x  level  1

* ----------------------------------------------------------------------------
* Comparator and load
* ----------------------------------------------------------------------------
Xdut   vin 0 xr x clk out nbias pbias ena enb  ldo_comparator

* the input of a sky130_fd_sc_hd__inv_1, with its devices
XMln   outb   out  0     0     sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMlp   outb   out  vaux  vaux  sky130_fd_pr__pfet_01v8_hvt w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
Cw_out out    0    2f

.control
* The default reltol leaves about 1 mV of error on the preamp outputs, which
* is as large as the signal a 1 mV input gives, so decisions near the
* threshold turned on the time step.
option reltol=1e-4
save v(vin) v(out) v(clk) v(kick) v(level) vin#branch

* offset: inp - inn from -20 to +20 mV and back
op
let level_v = v(level)
echo "level_v = $&level_v"
let half = 0.5 * v(vin)
let high = 0.9 * v(vin)
let low = 0.1 * v(vin)
set half = "$&half"
set high = "$&high"
set low = "$&low"
tran 0.2n 17.2u
meas tran flip_up when v(out)=$half rise=1 td=1u
meas tran flip_down when v(out)=$half fall=1 td=9u
let edge_up = 20.5n + 100n * floor((flip_up - 20.5n) / 100n)
let edge_down = 20.5n + 100n * floor((flip_down - 20.5n) / 100n)
let offset_up = -20m + 40m * (edge_up - 1u) / 8u
let offset_down = 20m - 40m * (edge_down - 9u) / 8u
let offset_v = (offset_up + offset_down) / 2
let offset_mv = 1e3 * offset_v
echo "offset_mv = $&offset_mv"
set offset_v = "$&offset_v"

* decision, kickback and current: offset +-1 mV, toggling every period
alterparam ramp = 0
alterparam step = 1
alterparam offset = $offset_v
reset
tran 0.1n 1.5u
meas tran clk1 when v(clk)=$half rise=1 td=300n
meas tran out1 when v(out)=$high rise=1 td=300n
meas tran clk2 when v(clk)=$half rise=1 td=400n
meas tran out2 when v(out)=$low fall=1 td=400n
meas tran clk3 when v(clk)=$half rise=1 td=500n
meas tran out3 when v(out)=$high rise=1 td=500n
meas tran clk4 when v(clk)=$half rise=1 td=600n
meas tran out4 when v(out)=$low fall=1 td=600n
* worst of the four edges
let d1 = out1 - clk1
let d2 = out2 - clk2
let d3 = out3 - clk3
let d4 = out4 - clk4
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let d34 = (d3 + d4 + abs(d3 - d4)) / 2
let decide_ns = 1e9 * (d12 + d34 + abs(d12 - d34)) / 2
meas tran kick_max max v(kick) from=250n to=1.5u
meas tran kick_min min v(kick) from=250n to=1.5u
let kickback_mv = 1e3 * (abs(kick_max) + abs(kick_min) + abs(abs(kick_max) - abs(kick_min))) / 2
meas tran isup avg i(vin) from=400n to=1.4u
let iq_ua = -1e6 * isup
echo "decide_ns = $&decide_ns"
echo "kickback_mv = $&kickback_mv"
echo "iq_ua = $&iq_ua"

* power-down with the clock running
alterparam step = 0
alterparam en = 0
reset
tran 0.2n 600n
meas tran out_max max v(out) from=200n to=600n
meas tran ipd avg i(vin) from=200n to=600n
let pd_out_v = out_max
let pd_ua = -1e6 * ipd
echo "pd_out_v = $&pd_out_v"
echo "pd_ua = $&pd_ua"
.endc

.end
