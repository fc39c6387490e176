* ----------------------------------------------------------------------------
* ldo_array.spice   coarse and fine pfet switch array
* ----------------------------------------------------------------------------

.subckt ldo_array vin vss vout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
+ c14 c15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 slow cutoff nbias

* ----------------------------------------------------------------------------
* Coarse driver bias
* ----------------------------------------------------------------------------

* fast, the enable of the full-speed drivers, low while slow or cutoff is
* high. The controller empties the code at the moment cutoff reaches its own
* input threshold, so the cutoff input here trips lower, near 0.5 V, through
* a wide NMOS against a narrow PMOS. The fast pull-ups are then off before
* any code bit falls.
XMsn      fast  slow   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMcn      fast  cutoff vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsp      sm    slow   vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMcp      fast  cutoff sm    vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slowx, the complement of fast, on the fast pull-up enables
XMxn      slowx fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMxp      slowx fast   vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* pslow, the gate line of the ramp pull-ups, 0.18 uA into a wide diode at
* tt, so that a pull-up carries about 0.09 uA. While cutoff is high, XMgc
* adds twenty times that to the diode current, which clears the array in
* about 20 ns rather than 200 ns. The flag rests high without load at tt
* and the slow corners, where the boost then draws about 3.6 uA.
XMgn      pslow nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=0.5  l=2    ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgp      pslow pslow  vin   vin  sky130_fd_pr__pfet_01v8     w=5.2  l=2    ad=1.508 as=1.508 pd=10.98 ps=10.98
XMgc      pslow nbias  gq    vss  sky130_fd_pr__nfet_01v8     w=10   l=2    ad=2.9 as=2.9 pd=20.58 ps=20.58
XMgk      gq    cutoff vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vref sits one pfet_01v8 and one lvt diode below VIN at about 0.1 uA. An lvt
* follower from a switch gate to the pull-down then stops near the gate
* level where the switch starts to conduct, at every corner. Two pfet_01v8
* diodes would leave no headroom at ss_cold and 1.62 V.
XMr1      vr1   vr1    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2      vref  vref   vr1   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrs      vref  nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* holds vref while up to sixteen gates pull on it at once
XCref     vref  vin    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ----------------------------------------------------------------------------
* Coarse units
* ----------------------------------------------------------------------------
* L=0.18 rather than 0.15 because the minimum length leaks about 45 nA/um at
* ff_hot with VOUT pulled to VSS, which alone would exceed the power-down
* budget. Sixteen fingers of 0.72 give 0.40 mA at ss_hot, 1.62 V, VSD
* 0.22 V, and 1.50 mA at ff_hot, 1.98 V, below the set current there.
*
* Each unit is sixteen fingers of the fine switch, so that a carry or a
* borrow moves one fine step at every corner. A narrow finger carries less
* per um than a wide one by an amount that follows process and temperature,
* so wider coarse fingers would not track the fine unit. The fingers are one
* kit device with mult and m at 16 rather than nf=16, whose corner shift the
* kit scales by the total width. mult scales the shared mismatch draw to the
* spread of sixteen fingers. Diffusion areas are those of one row of sixteen
* fingers, drains and sources shared.
*
* Each gate has two drivers. While slow is high, starved devices ramp it, so
* that a coarse step up changes the unit current over 110 to 170 ns (10 to
* 90%) and a step down over 125 to 265 ns. The controller drops the two
* decisions after a step up and the three after a step down, so each ramp
* ends before the next decision that it uses. From the fifth step up of a
* walk, where the units are small, only one is dropped. The current follows
* an S curve rather than a line, because the pull-down first drops the gate
* through XMtp to just above the switch threshold and slows as the gate
* nears VSS. While slow is low, a tri-state inverter twice the size of the
* fine driver switches the gate in under 1 ns, for carries and borrows, where
* a coarse unit and fifteen fine units must change together. In power-down
* slow and cutoff are low and the fast driver holds every gate at VIN.

* input of the ramp pull-up
XMpi_c0   pc0   c0     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ramp pull-up, 0.09 uA from pslow, weaker than the pull-down because a step
* down comes while MPA carries little and the FVF output is softer
XMpu_c0   gc0   pslow  pc0   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
* ramp pull-down, 0.14 uA from nbias
XMnd_c0   gc0   nbias  nc0   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input of the ramp pull-down
XMni_c0   nc0   c0     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* follower to the switch threshold
XMtp_c0   tc0   vref   gc0   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input of the follower
XMtn_c0   tc0   c0     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* enable of the fast pull-up
XMfe_c0   ec0   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast pull-up, stacked, so twice the width of the fine driver
XMfp_c0   gc0   c0     ec0   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast pull-down, stacked likewise
XMfn_c0   gc0   c0     kc0   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* enable of the fast pull-down
XMfk_c0   kc0   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* switch, sixteen fingers of the fine switch
XMsw_c0   vout  gc0    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c1   pc1   c1     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c1   gc1   pslow  pc1   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c1   gc1   nbias  nc1   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c1   nc1   c1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c1   tc1   vref   gc1   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c1   tc1   c1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c1   ec1   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c1   gc1   c1     ec1   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c1   gc1   c1     kc1   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c1   kc1   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c1   vout  gc1    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c2   pc2   c2     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c2   gc2   pslow  pc2   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c2   gc2   nbias  nc2   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c2   nc2   c2     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c2   tc2   vref   gc2   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c2   tc2   c2     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c2   ec2   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c2   gc2   c2     ec2   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c2   gc2   c2     kc2   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c2   kc2   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c2   vout  gc2    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c3   pc3   c3     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c3   gc3   pslow  pc3   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c3   gc3   nbias  nc3   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c3   nc3   c3     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c3   tc3   vref   gc3   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c3   tc3   c3     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c3   ec3   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c3   gc3   c3     ec3   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c3   gc3   c3     kc3   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c3   kc3   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c3   vout  gc3    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c4   pc4   c4     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c4   gc4   pslow  pc4   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c4   gc4   nbias  nc4   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c4   nc4   c4     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c4   tc4   vref   gc4   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c4   tc4   c4     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c4   ec4   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c4   gc4   c4     ec4   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c4   gc4   c4     kc4   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c4   kc4   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c4   vout  gc4    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c5   pc5   c5     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c5   gc5   pslow  pc5   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c5   gc5   nbias  nc5   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c5   nc5   c5     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c5   tc5   vref   gc5   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c5   tc5   c5     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c5   ec5   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c5   gc5   c5     ec5   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c5   gc5   c5     kc5   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c5   kc5   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c5   vout  gc5    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c6   pc6   c6     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c6   gc6   pslow  pc6   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c6   gc6   nbias  nc6   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c6   nc6   c6     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c6   tc6   vref   gc6   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c6   tc6   c6     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c6   ec6   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c6   gc6   c6     ec6   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c6   gc6   c6     kc6   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c6   kc6   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c6   vout  gc6    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c7   pc7   c7     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c7   gc7   pslow  pc7   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c7   gc7   nbias  nc7   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c7   nc7   c7     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c7   tc7   vref   gc7   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c7   tc7   c7     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c7   ec7   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c7   gc7   c7     ec7   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c7   gc7   c7     kc7   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c7   kc7   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c7   vout  gc7    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c8   pc8   c8     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c8   gc8   pslow  pc8   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c8   gc8   nbias  nc8   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c8   nc8   c8     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c8   tc8   vref   gc8   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c8   tc8   c8     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c8   ec8   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c8   gc8   c8     ec8   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c8   gc8   c8     kc8   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c8   kc8   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c8   vout  gc8    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c9   pc9   c9     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c9   gc9   pslow  pc9   vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c9   gc9   nbias  nc9   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c9   nc9   c9     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c9   tc9   vref   gc9   vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c9   tc9   c9     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c9   ec9   slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c9   gc9   c9     ec9   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c9   gc9   c9     kc9   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c9   kc9   fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c9   vout  gc9    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c10  pc10  c10    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c10  gc10  pslow  pc10  vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c10  gc10  nbias  nc10  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c10  nc10  c10    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c10  tc10  vref   gc10  vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c10  tc10  c10    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c10  ec10  slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c10  gc10  c10    ec10  vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c10  gc10  c10    kc10  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c10  kc10  fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c10  vout  gc10   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c11  pc11  c11    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c11  gc11  pslow  pc11  vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c11  gc11  nbias  nc11  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c11  nc11  c11    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c11  tc11  vref   gc11  vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c11  tc11  c11    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c11  ec11  slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c11  gc11  c11    ec11  vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c11  gc11  c11    kc11  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c11  kc11  fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c11  vout  gc11   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c12  pc12  c12    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c12  gc12  pslow  pc12  vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c12  gc12  nbias  nc12  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c12  nc12  c12    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c12  tc12  vref   gc12  vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c12  tc12  c12    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c12  ec12  slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c12  gc12  c12    ec12  vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c12  gc12  c12    kc12  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c12  kc12  fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c12  vout  gc12   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c13  pc13  c13    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c13  gc13  pslow  pc13  vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c13  gc13  nbias  nc13  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c13  nc13  c13    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c13  tc13  vref   gc13  vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c13  tc13  c13    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c13  ec13  slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c13  gc13  c13    ec13  vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c13  gc13  c13    kc13  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c13  kc13  fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c13  vout  gc13   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c14  pc14  c14    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c14  gc14  pslow  pc14  vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c14  gc14  nbias  nc14  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c14  nc14  c14    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c14  tc14  vref   gc14  vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c14  tc14  c14    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c14  ec14  slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c14  gc14  c14    ec14  vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c14  gc14  c14    kc14  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c14  kc14  fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c14  vout  gc14   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

XMpi_c15  pc15  c15    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpu_c15  gc15  pslow  pc15  vin  sky130_fd_pr__pfet_01v8     w=0.6  l=2    ad=0.174 as=0.174 pd=1.78 ps=1.78
XMnd_c15  gc15  nbias  nc15  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMni_c15  nc15  c15    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtp_c15  tc15  vref   gc15  vin  sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMtn_c15  tc15  c15    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfe_c15  ec15  slowx  vin   vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfp_c15  gc15  c15    ec15  vin  sky130_fd_pr__pfet_01v8     w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMfn_c15  gc15  c15    kc15  vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMfk_c15  kc15  fast   vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMsw_c15  vout  gc15   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.1044 as=0.1175 pd=1.01 ps=1.136 mult=16 m=16

* ----------------------------------------------------------------------------
* Fine units
* ----------------------------------------------------------------------------
* One finger each, the same device as a finger of a coarse unit. A fine step
* moves VOUT by 2 to 5 mV, so these drivers stay fast.

XMdn_f0   gf0   f0     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f0   gf0   f0     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f0   vout  gf0    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f1   gf1   f1     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f1   gf1   f1     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f1   vout  gf1    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f2   gf2   f2     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f2   gf2   f2     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f2   vout  gf2    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f3   gf3   f3     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f3   gf3   f3     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f3   vout  gf3    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f4   gf4   f4     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f4   gf4   f4     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f4   vout  gf4    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f5   gf5   f5     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f5   gf5   f5     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f5   vout  gf5    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f6   gf6   f6     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f6   gf6   f6     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f6   vout  gf6    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f7   gf7   f7     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f7   gf7   f7     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f7   vout  gf7    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f8   gf8   f8     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f8   gf8   f8     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f8   vout  gf8    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f9   gf9   f9     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f9   gf9   f9     vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f9   vout  gf9    vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f10  gf10  f10    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f10  gf10  f10    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f10  vout  gf10   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f11  gf11  f11    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f11  gf11  f11    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f11  vout  gf11   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f12  gf12  f12    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f12  gf12  f12    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f12  vout  gf12   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f13  gf13  f13    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f13  gf13  f13    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f13  vout  gf13   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

XMdn_f14  gf14  f14    vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdp_f14  gf14  f14    vin   vin  sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsw_f14  vout  gf14   vin   vin  sky130_fd_pr__pfet_01v8     w=0.72 l=0.18 ad=0.209 as=0.209 pd=2.02 ps=2.02

* ----------------------------------------------------------------------------
* Wires
* ----------------------------------------------------------------------------
* Estimated wire loads, driver to switch gate, and the lines along the array
Cw_gc0    gc0    vss  2f
Cw_gc1    gc1    vss  2f
Cw_gc2    gc2    vss  2f
Cw_gc3    gc3    vss  2f
Cw_gc4    gc4    vss  2f
Cw_gc5    gc5    vss  2f
Cw_gc6    gc6    vss  2f
Cw_gc7    gc7    vss  2f
Cw_gc8    gc8    vss  2f
Cw_gc9    gc9    vss  2f
Cw_gc10   gc10   vss  2f
Cw_gc11   gc11   vss  2f
Cw_gc12   gc12   vss  2f
Cw_gc13   gc13   vss  2f
Cw_gc14   gc14   vss  2f
Cw_gc15   gc15   vss  2f
Cw_gf0    gf0    vss  1f
Cw_gf1    gf1    vss  1f
Cw_gf2    gf2    vss  1f
Cw_gf3    gf3    vss  1f
Cw_gf4    gf4    vss  1f
Cw_gf5    gf5    vss  1f
Cw_gf6    gf6    vss  1f
Cw_gf7    gf7    vss  1f
Cw_gf8    gf8    vss  1f
Cw_gf9    gf9    vss  1f
Cw_gf10   gf10   vss  1f
Cw_gf11   gf11   vss  1f
Cw_gf12   gf12   vss  1f
Cw_gf13   gf13   vss  1f
Cw_gf14   gf14   vss  1f
Cw_slow   slow  vss  20f
Cw_fast   fast  vss  20f
Cw_slowx  slowx vss  20f
Cw_pslow  pslow vss  20f
Cw_vref   vref  vss  20f

.ends ldo_array
