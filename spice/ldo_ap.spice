* ----------------------------------------------------------------------------
* ldo_ap.spice   flipped-voltage-follower proportional stage
* ----------------------------------------------------------------------------

.subckt ldo_ap vin vss vout x eao nbias ena enb

* ----------------------------------------------------------------------------
* Flipped voltage follower
* ----------------------------------------------------------------------------

* pass device, 6.5 mA (1.5 mA set current plus the 5 mA step) at ss_cold with
* VSD 0.22 V and X at 0.15 V, 8 mA at ss_hot. L = 0.25 keeps X below VOUT at
* ff_hot, 1.98 V, with only Ib flowing. N = 170 fingers of 2 um, one of which
* is the replica's MPR.
XMpa    vout   x      vin    vin  sky130_fd_pr__pfet_01v8 w=340 l=0.25 nf=170 ad=49.3 as=49.88 pd=389.3 ps=393.88

* common gate, short for a low VSG so that VSET stays above 0.35 V
XM2     d2     vset   vout   vout sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* leg switch, a cascode while X is low, triode near the top, open while parked
XMsw    x      park   d2     vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* sits one diode drop above DM at a current of MPA/950, so MDN conducts in
* proportion to the pass current and is open at light load. MDM adds the
* boost current to that diode, which lowers the resistor for as long as N1
* is raised, since the boost adds gain to the loop through X.
*
* The capacitor's bottom plates sit on VIN. Both rails are AC ground to the
* loops, but on VIN the branch lets X follow supply ripple near 1 MHz, as
* MPA's gate must for supply rejection.

* MPA sense, W/L of 1/950 of MPA
XMss    vg     x      vin    vin  sky130_fd_pr__pfet_01v8 w=0.72 l=0.5 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* diode and load-tracking resistor, 1:10
XMdg    vg     vg     dm     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdn    x      vg     dm     vss  sky130_fd_pr__nfet_01v8 w=10.2 l=0.5 nf=2 ad=1.479 as=2.958 pd=10.78 ps=21.56

* boost copy into the diode, the current of MD
XMdm    pm     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpm    pm     pm     vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpo    vg     pm     vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 20 kOhm at light load, set for the FVF margin without load
XRdp    x      dm     vss    sky130_fd_pr__res_high_po w=0.35 l=20.17

* 0.4 kOhm in series with the capacitor, l = 0.52 for the generator's minimum body
XRds    dm     dr     vss    sky130_fd_pr__res_high_po w=1.41 l=0.52

* 10 pF in units of C_B's shape
* With 3 pF the damping zero sat too close to the crossover at ff_hot and
* 5 mA, and the larger MPA rang for about 100 ns after a step there. Two
* units were added to the first eight for the FVF margin without load at
* ss_cold under mismatch, once X carried the layout's wire load.
XCd1    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd2    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd3    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd4    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd5    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd6    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd7    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd8    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd9    dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCd10   dr     vin    sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* ----------------------------------------------------------------------------
* Droop boost
* ----------------------------------------------------------------------------
* VOUT reaches both detector gates through capacitors, so a droop raises the
* PMOS current and lowers the NMOS current at once. N1 rests just below the
* point where MD conducts, held there by the source follower MK, and the
* detector then charges it within a few ns. The detector gates settle through
* about 35 ns, so the boost acts on the edge of a droop only and is armed
* again a few hundred ns after the soft start has moved VOUT by 1.4 V.

* local PMOS bias, 2 uA from NBIAS
* PB and GP rest at VIN in power-down and come down on this sink when EN
* rises. At 0.5 uA, gated from GN so that the VOUT ramp of the first wake-up
* opened it, the boost was still unarmed 2 us after a 60 ns EN low at
* ss_cold, where VOUT does not ramp, and a 5 mA step took VOUT to 25 mV. At
* 2 uA, with MBP four times wider so that MP, MKS and MKS2 keep their
* currents, PB settles within 1.4 us. Gated from GN at 2 uA, a release lifted
* GN through CN and the sink pulled PB down, which raised the undershoot of
* the next step at ff_hot to 157 mV; from NBIAS it is 128 mV.
XMbn    pb     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMbp    pb     pb     vin    vin  sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* detector pull-up, 4.8 uA, which sets how fast N1 charges on a droop
* Twice the first value, because N1 carries the layout's wire load.
XMp     n1     gp     vin    vin  sky130_fd_pr__pfet_01v8 w=38.4 l=0.5 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
XRb     pb     gp     vss    sky130_fd_pr__res_high_po w=0.35 l=56
XCc     gp     vout   sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* detector pull-down, 9.6 uA, twice the pull-up so that the boost rests off
XMn1    n1     gn     vss    vss  sky130_fd_pr__nfet_01v8 w=19.2 l=1 nf=4 ad=2.784 as=4.176 pd=20.36 ps=30.54
XRn     nbias  gn     vss    sky130_fd_pr__res_high_po w=0.35 l=38
XCn     gn     vout   sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* rest level of N1: the stack copies MK over a diode 13 times wider than MD
* With MBP at 4 um, one of 20 mismatch samples at ff_hot and 5 mA rested N1
* at 0.526 V and gave 44.6 degrees of FVF margin. MBP at 16 um matches MP
* better, and the same run gives 59.6 degrees. A diode 20 times wider also
* mended it, but cost 3 mV of undershoot and took the ripple at ff_hot and
* 5 mA to 10.14 mVpp (doc/notes/ap-boost-mismatch.md).
XMks    vk     pb     vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkr    vk     vk     vkm    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdr    vkm    vkm    vss    vss  sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.812 as=1.624 pd=6.18 ps=12.36
XMk     vin    vk     n1     vss  sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 nf=4 ad=4.176 as=2.784 pd=30.54 ps=20.36

* pull-down mirror, 1:30 for up to 200 uA
XMd     n1     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb     bc     n1     vss    vss  sky130_fd_pr__nfet_01v8 w=12.6 l=0.15 nf=3 ad=2.436 as=2.436 pd=17.96 ps=17.96

* cascode on VK, twice MB's width so that it takes little of X's swing
* MB's drain then sits near MD's, so MB copies MD at 1:30 at every corner.
* Without it, X at 1.25 V raised MB through DIBL to about 75 times MD at
* ff_hot, and the boost's gain and its kick after a release rose with it.
XMbc    x      vk     bc     vss  sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 nf=6 ad=3.654 as=4.872 pd=26.94 ps=35.92

* ----------------------------------------------------------------------------
* Overshoot clamp
* ----------------------------------------------------------------------------
* M10 sinks from VOUT with its gate NS driven two ways. C1 couples every fast
* rise of VOUT onto NS, which rests below the point where M10 conducts, held
* there by the follower MKC. MCS, a copy of M2 on VSET, adds its current
* above the 16 uA of MCR into NS, so the clamp holds VOUT where MCS carries
* 16 uA for as long as excess current is forced in. C1 makes that path
* proportional at high frequency, and the clamp loop has a single pole at
* VOUT. MCS carries 4 to 7 uA at rest, 2.3 to 3.8 times below MCR, and
* because MCS sits on VSET, the EA cannot wind VSET down by more than about
* the clamp's offset while it holds.

* detector and threshold, L = 0.18 for less DIBL than M2's length
XMcs    cs     vset   vout   vout sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMcr    ns     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* coupling, bottom plate on VOUT, and the clamp, 4.5 mA at NS 0.9 V at tt
XC1     ns     vout   sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XM10    vout   ns     vss    vss  sky130_fd_pr__nfet_01v8 w=96 l=0.18 nf=8 ad=13.92 as=17.4 pd=97.16 ps=121.45

* rest level of NS, about 0.1 V below MG0, which copies M10 at 1/6
* The follower runs at 16 times the density of MKC0, so M10 rests near 1 uA.
* M10 sees 1.4 V of drain while MG0 sees its own VGS, and the difference in
* DIBL raises M10's rest current about threefold at ff_hot.
XMkc    vin    vkc    ns     vss  sky130_fd_pr__nfet_01v8 w=48 l=1 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XMks2   vkc    pb     vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMkc0   vkc    vkc    vrest  vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMg0    vrest  vrest  vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=0.18 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ----------------------------------------------------------------------------
* Hold-off of the EA
* ----------------------------------------------------------------------------
* While the clamp holds VOUT above VREF, the EA pulls EAO down at its full
* slew, and VOUT drops by that much once the clamp lets go. MW1 copies M10 at
* 1/48 and MWL caps the copy at 4 uA, so from about 0.2 mA of clamp current
* on a fixed 4 uA returns into EAO, which cuts the wind-down by more than
* half. The cap sits below the EA's 5.5 uA tail at every corner, so the copy
* can never drive EAO up, and a saturated copy adds no gain to either loop.

XMw1    w1     ns     wl     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwh    w1     hd     wl     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwl    wl     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMw2    w1     w1     vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMw3    eao    w1     vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Light-load bleed
* ----------------------------------------------------------------------------
* At fast corners, high VIN and no load, Ib alone leaves X within 0.1 V of
* VOUT, M2 drops into triode and the FVF loses its loop gain. MBL then draws
* from VOUT, so MPA carries more and X settles about 0.15 V below VOUT
* (about 160 uA at ff_hot). MFX shifts X down by a body-affected VGS, which
* keeps MBL below 0.3 uA wherever X sits at its normal level.

* level shift, wide for a small VGS at 0.5 uA
XMfx    vin    x      gb     vss  sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgs    gb     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bleed
XMbl    vout   gb     bs     vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* bleed switch, open while HOLD is set
* Until VSET has caught up, X sits at VIN or near VOUT, and MBL would then
* empty VOUT in about 100 ns. As wide as MBL, so that it takes
* little of the bleed's VGS.
XMbs    bs     holdb  vss    vss  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* X to VIN while parked
XMxup   x      parkb  vin    vin  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsoff  vset   enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMcoff  ns     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* boost and clamp followers off, so that neither can pull on X or NS
XMn1off n1     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgpoff gp     ena    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvkoff vk     enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMvcoff vkc    enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Start hold
* ----------------------------------------------------------------------------
* After EN rises VSET starts from VSS while VOUT may still be charged. The
* clamp would then fight MPA, and M2, fully on, would drain VOUT into Ib.
* HOLD is set while EN is low and opens the legs of MCS and MBL. MHD, half
* of MCS against half of MCR, tells whether VSET has caught up with VOUT.
* While HOLD is set and VSET lags, PARK also opens M2's leg and lifts X to
* VIN, so VOUT keeps its charge and waits for VSET. On the first rise from
* 0 V the same signal stops VOUT from running ahead of VSET.
*
* HOLD is cleared once VSET has caught up and MFL, one MPA finger on VOUT,
* says that VOUT is near its final level, which keeps the clamp off through
* the first rise. PARK uses the same detector output as the clear, so that
* no band of VSET leaves the stage parked for good.

* MCS leg switch, a transmission gate on the drain side
* MCS stays in saturation up to its drain at NS plus its own VSG, so the
* switch's drop there costs the detector nothing. In the source, as first
* drawn, the same drop came off MCS's VSG and the clamp held VOUT higher
* after a release. NS spans 0.3 to 1 V, so neither half alone is on over
* the whole range at 1.62 V.
XMcsw   ns     hold   cs     vout sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcsn   cs     holdb  ns     vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VSET detector, one finger of MCS against 8 uA, half of MCR
* The inverter's pull-up is cut in power-down and HDB is held low, so the
* stage wakes parked and HOLD cannot clear before MHD has seen VOUT.
XMhd    hd     vset   vout   vout sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhs    hd     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMhi    hdb    hd     vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhp    hdb    hd     hpe    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhpe   hpe    enb    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhoff  hdb    enb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* floor detector, high while MPA with its gate at VOUT would carry 170 uA
XMfl    fl     vout   vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfs2   fl     nbias  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfi1   flok   fl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfi2   flok   fl     vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold = not (ena and (holdb or (hdb and flok)))
XMln1   hold   ena    ln1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMln2   ln1    holdb  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMln3   ln1    hdb    ln3    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMln4   ln3    flok   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp1   hold   ena    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp2   hold   holdb  lp2    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp3   lp2    hdb    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMlp4   lp2    flok   vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMli1   holdb  hold   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMli2   holdb  hold   vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* park = hold and not hdb, HDB being low in power-down
XMpn1   park   holdb  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpn2   park   hdb    vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpp1   pp1    holdb  vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpp2   park   hdb    pp1    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpi1   parkb  park   vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpi2   parkb  park   vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends ldo_ap
