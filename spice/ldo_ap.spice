* ----------------------------------------------------------------------------
* ldo_ap.spice   flipped-voltage-follower proportional stage
* ----------------------------------------------------------------------------

.subckt ldo_ap vin vss vout x eao nbias ena enb

* ----------------------------------------------------------------------------
* Flipped voltage follower
* ----------------------------------------------------------------------------

* pass device, 7 mA at ss_hot with VSD 0.35 V and X at 0.1 V
* L = 0.25 rather than 0.15 keeps X below VOUT at ff_hot, 1.98 V, with only
* Ib flowing. At L = 0.15 X would sit 0.17 V above VOUT there and M2 would
* have no headroom. The 2 um fingers are shared with the replica.
XMpa    vout   x      vin    vin  sky130_fd_pr__pfet_01v8 w=200 l=0.25 nf=100 ad=29 as=29.58 pd=229 ps=233.6

* common gate, short for a low VSG so that VSET stays above 0.35 V
XM2     d2     vset   vout   vout sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* leg switch, a cascode while X is low, triode near the top
XMsw    x      enb    d2     vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ib, 23 uA at 2 um per uA, 26 uA at the VDS of X, 30 uA with MB at rest
XMib    x      nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=46 l=1 nf=2 ad=6.67 as=13.34 pd=46.58 ps=93.16

* ----------------------------------------------------------------------------
* Level shift from EAO
* ----------------------------------------------------------------------------

* follower, wide and long for a low VGS: EAO from 1.1 V (ss_cold) to 1.35 V
XMfol   vin    eao    vset   vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* follower sink, 3 uA
XMfs    vset   nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Damping of X
* ----------------------------------------------------------------------------
* A series RC holds the small-signal impedance at X below the stability
* bound. Its resistor is a fixed 20 kOhm in parallel with MDN, whose gate
* sits one diode drop above DM at a current of MPA/950. MDN so conducts in
* proportion to the pass current and is open at light load, where a low
* resistor would only slow the loop.

* MPA sense, W/L of 1/950 of MPA
XMss    vg     x      vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* diode and load-tracking resistor, 1:6, 4.5 kOhm at 1.5 mA and 2 kOhm at 5 mA
XMdg    vg     vg     dm     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn    x      vg     dm     vss  sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* 20 kOhm at light load, set for the FVF margin without load
XRdp    x      dm     vss    sky130_fd_pr__res_high_po w=0.35 l=20.17

* 0.4 kOhm in series with the capacitor
XRds    dm     dr     vss    sky130_fd_pr__res_high_po w=1.41 l=0.5

* 3 pF, about five times the capacitance of X
XCd     dr     vss    sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* ----------------------------------------------------------------------------
* Droop boost
* ----------------------------------------------------------------------------
* VOUT reaches both detector gates through capacitors, so a droop raises the
* PMOS current and lowers the NMOS current at once. N1 rests just below the
* point where MD conducts, held there by the source follower MK, and the
* detector then charges it in 3 to 4 ns. MD and MB carry a few uA at rest,
* counted in Ib, so the boost adds little gain for ripple-sized signals.

* local PMOS bias, 0.5 uA
XMbn    pb     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMbp    pb     pb     vin    vin  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* detector pull-up, 2.4 uA, which sets how fast N1 charges on a droop
XMp     n1     gp     vin    vin  sky130_fd_pr__pfet_01v8 w=19.2 l=0.5 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54
XRb     pb     gp     vss    sky130_fd_pr__res_high_po w=0.35 l=400
XCc     vout   gp     sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* detector pull-down, 4.8 uA, twice the pull-up so that the boost rests off
XMn1    n1     gn     vss    vss  sky130_fd_pr__nfet_01v8 w=9.6 l=1 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36
XRn     nbias  gn     vss    sky130_fd_pr__res_high_po w=0.35 l=400
XCn     vout   gn     sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* rest level of N1: the stack copies MK over a diode ten times wider than MD
XMks    vk     pb     vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkr    vk     vk     vkm    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr    vkm    vkm    vss    vss  sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=9.98 ps=9.98
XMk     vin    vk     n1     vss  sky130_fd_pr__nfet_01v8 w=9.6 l=0.5 nf=2 ad=2.784 as=1.392 pd=20.36 ps=10.18

* pull-down mirror, 1:30 for up to 200 uA
XMd     n1     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb     x      n1     vss    vss  sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=3 ad=2.436 as=2.436 pd=17.96 ps=17.96

* ----------------------------------------------------------------------------
* Overshoot clamp
* ----------------------------------------------------------------------------
* MCS is a narrow copy of M2 and carries about 2 uA in regulation, against a
* 3.5 uA sink. When VOUT rises above regulation, or the EA pulls VSET down,
* NS rises and M10 sinks the array current for as long as that lasts.

XMcs    ns     vset   vout   vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcr    ns     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=7 l=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* clamp, 4 mA at VGS 0.8 V
XM10    vout   ns     vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Light-load bleed
* ----------------------------------------------------------------------------
* At fast corners, high VIN and no load, Ib alone leaves X within 0.1 V of
* VOUT, M2 drops into triode and the FVF loses its loop gain. MBL then draws
* from VOUT, so MPA carries more and X settles about 0.18 V below VOUT
* (140 uA at ff_hot). MFX shifts X down by a body-affected VGS, which keeps
* MBL below 0.3 uA wherever X sits at its normal level.

* level shift, wide for a small VGS at 0.5 uA
XMfx    vin    x      gb     vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgs    gb     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed, 140 uA at ff_hot with X at 1.22 V
XMbl    vout   gb     vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

XMxup   x      ena    vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsoff  vset   enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcoff  ns     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_x    x      vss    30f
Cw_vset vset   vss    5f
Cw_n1   n1     vss    2f
Cw_gb   gb     vss    2f

.ends ldo_ap
