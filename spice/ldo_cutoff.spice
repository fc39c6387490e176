* ----------------------------------------------------------------------------
* ldo_cutoff.spice   flags MPA nearly cut off
* ----------------------------------------------------------------------------

.subckt ldo_cutoff vin vss x xr cutoff ena

* ----------------------------------------------------------------------------
* Reference from the replica gate
* ----------------------------------------------------------------------------

* Narrow and twice the length of the replica finger, 1.9 uA at tt where MPR
* carries 15 uA. The ratio holds within 6% over the corners, while a copy at
* L = 0.25 would draw 5 uA.
XMref   rd     xr     vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror at 0.7, long for matching and a flat output current
XMrd    rd     rd     vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrm    sense  rd     vss    vss  sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38

* ----------------------------------------------------------------------------
* Sense from the pass gate
* ----------------------------------------------------------------------------

* One 2 um finger of MPA. It outruns the mirror until MPA falls to about a
* sixteenth of its set current, and SENSE then drops to VSS.
XMsen   sense  x      vin    vin  sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------

* Long devices, so that SENSE held near mid-rail by a load at the threshold
* draws about 2 uA through the inverter rather than tens of uA.
XMon    cutoff sense  vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMop    cutoff sense  vin    vin  sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* X and XR sit at VIN, so both PMOS are off. SENSE is held high, which holds
* CUTOFF low, so that the array keeps its fast drivers, which hold every
* switch gate at VIN. The controller is in reset and ignores the flag.
XMoff   sense  ena    vin    vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

Cw_sense sense vss 3f
Cw_out   cutoff vss 5f

.ends ldo_cutoff
