* ----------------------------------------------------------------------------
* ldo_replica.spice   FVF replica at 1/170 that sets the AP current
* ----------------------------------------------------------------------------

.subckt ldo_replica vin vss xr vr eaor nbias ena enb

* ----------------------------------------------------------------------------
* Replica follower
* ----------------------------------------------------------------------------

* one of MPA's 170 fingers of 2 um, so it can sit among them
XMpr    vr     xr     vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common gate at the current density of M2, so VSETR sits near VSET
XM2r    d2r    vsetr  vr     vr   sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* leg switch
XMswr   xr     enb    d2r    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 3 uA rather than Ib/170, so that XR falls from VIN to its level within
* 0.6 us of EN. MPR carries VR/RR + Ibr either way, and RR is sized for the
* sum, so the set current does not depend on this choice.
XMibr   xr     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Level shift from EAOR
* ----------------------------------------------------------------------------

* follower at the current density of the main one, 1 uA
XMfolr  vin    eaor   vsetr  vss  sky130_fd_pr__nfet_01v8 w=5.33 l=1 ad=1.546 as=1.546 pd=11.24 ps=11.24
XMfsr   vsetr  nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Load and output capacitor
* ----------------------------------------------------------------------------

* RR, 240 kOhm at tt, so that MPR carries 5.8 + 3 uA and MPA 1.5 mA
XRr     vr     rb     vss    sky130_fd_pr__res_high_po w=0.35 l=237.4

* ground end of RR, opened in power-down
XMrsw   rb     ena    vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1 pF, the 100 pF output at 1/100
* Kept when N rose from 100 to 170, since the replica margin held.
XCvr    vr     vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Damping of XR
* ----------------------------------------------------------------------------
* XR carries no steps, so a plain series RC does here what the boost and the
* load-tracking resistor do on X.

XRdr    xr     dxr    vss    sky130_fd_pr__res_high_po w=0.35 l=52.7
XCdr    dxr    vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

XMxrup  xr     ena    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMsroff vsetr  enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvroff vr     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ldo_replica
