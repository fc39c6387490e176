* ----------------------------------------------------------------------------
* ldo_bias.spice   reference current from vref and bias lines
* ----------------------------------------------------------------------------

.subckt ldo_bias vin vss vref ena enb nbias pbias

* ----------------------------------------------------------------------------
* Reference loop
* ----------------------------------------------------------------------------

* Amplifier tail
* The tail runs from vref so that the loop needs no start-up circuit. W = 0.5
* avoids the W = 0.42, L = 20 model bin, which returns NaN near VDS = 0 at ss.
XMtail  tailsw vref   vss    vss sky130_fd_pr__nfet_01v8     w=0.5 l=20      ad=0.15 as=0.15 pd=1.58  ps=1.58
XMen    tail   ena    tailsw vss sky130_fd_pr__nfet_01v8     w=1   l=0.15    ad=0.29 as=0.29 pd=2.58  ps=2.58

* Input pair, weak inversion for loop gain
XMinp   gate   vref   tail   vss sky130_fd_pr__nfet_01v8     w=8   l=1  nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
XMinn   vin    top    tail   vss sky130_fd_pr__nfet_01v8     w=8   l=1  nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16

* Diode and pass
* The diode is loaded by the input pair alone, so the gate node stays fast and
* the loop needs only the small capacitor on top. The pass carries six times
* the diode current, which balances the pair at the tail current.
XMdiode gate   gate   vin    vin sky130_fd_pr__pfet_01v8_lvt w=2   l=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMpass  top    gate   vin    vin sky130_fd_pr__pfet_01v8_lvt w=12  l=1  nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* Reference resistor, 311 kOhm for 4.5 uA at 1.4 V
XRref1  top    mid1   vss    sky130_fd_pr__res_high_po_0p35 l=77.5
XRref2  mid1   mid2   vss    sky130_fd_pr__res_high_po_0p35 l=77.5
XRref3  mid2   mid3   vss    sky130_fd_pr__res_high_po_0p35 l=77.5
XRref4  mid3   vss    vss    sky130_fd_pr__res_high_po_0p35 l=77.5

* Loop compensation
XCtop   top    vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ----------------------------------------------------------------------------
* Bias lines
* ----------------------------------------------------------------------------

* nbias copy, half the pass current
* The cascode gate sits on the tail node, so the copy drain stays near the
* pass drain and the two match in VSD.
XMcopy  copy   gate   vin    vin sky130_fd_pr__pfet_01v8_lvt w=6   l=1  nf=3 ad=1.16 as=1.16 pd=9.16  ps=9.16
XMcasc  nbias  tail   copy   vin sky130_fd_pr__pfet_01v8_lvt w=6   l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16

* nbias diode, 2.25 uA at 2 um per uA
XMndiod nbias  nbias  vss    vss sky130_fd_pr__nfet_01v8     w=4.5 l=1  nf=1 ad=1.31 as=1.31 pd=9.58  ps=9.58

* pbias diode, 1 uA at 2 um per uA
XMpsink pbias  nbias  vss    vss sky130_fd_pr__nfet_01v8     w=2   l=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
XMpdiod pbias  pbias  vin    vin sky130_fd_pr__pfet_01v8     w=2   l=1  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* Decoupling
XCn     nbias  vss    sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCp     pbias  vin    sky130_fd_pr__cap_mim_m3_1 w=7  l=7

* Estimated wire loads
Cw_nbias nbias vss    50f
Cw_pbias pbias vin    50f

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* Minimum switches, since they carry no current when they act
XMoffg  gate   ena    vin    vin sky130_fd_pr__pfet_01v8     w=1   l=0.15    ad=0.29 as=0.29 pd=2.58  ps=2.58
XMoffn  nbias  enb    vss    vss sky130_fd_pr__nfet_01v8     w=1   l=0.15    ad=0.29 as=0.29 pd=2.58  ps=2.58
XMoffp  pbias  ena    vin    vin sky130_fd_pr__pfet_01v8     w=1   l=0.15    ad=0.29 as=0.29 pd=2.58  ps=2.58
.ends ldo_bias
