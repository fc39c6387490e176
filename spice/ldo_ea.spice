* ----------------------------------------------------------------------------
* ldo_ea.spice   NMOS-input five-transistor error amplifier
* ----------------------------------------------------------------------------

.subckt ldo_ea vin vss inp inn out nbias ena enb

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* Tail, 5.5 uA at 2 um per uA
* The extra half microampere covers the slow turn-off of the mirror on a
* falling edge, which holds back up to 1 uA of the pull-down early on.
XMtail  tail   nbias  vss  vss  sky130_fd_pr__nfet_01v8     w=11 l=1 nf=2 ad=1.60 as=3.19 pd=11.58 ps=23.16

* Input pair, 64 um2 each for offset and L=4 for gain
XMinp   mirror inp    tail vss  sky130_fd_pr__nfet_01v8     w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMinn   out    inn    tail vss  sky130_fd_pr__nfet_01v8     w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Mirror load
* Low-threshold devices keep the mirror node above the tail at ss_cold. The
* load sees only 0.42 V at 1.62 V and out = 1.2 V, so W/L = 6 keeps it well
* in saturation for gain at ss_hot, and L = 4 keeps the mirror pole near
* the unity-gain frequency rather than below it.
XMdiode mirror mirror vin  vin  sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMload  out    mirror vin  vin  sky130_fd_pr__pfet_01v8_lvt w=24 l=4 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------

* Minimum switches, since they carry no current when they act
XMoffo  out    enb    vss  vss  sky130_fd_pr__nfet_01v8     w=1  l=0.15     ad=0.29 as=0.29 pd=2.58  ps=2.58
XMoffm  mirror ena    vin  vin  sky130_fd_pr__pfet_01v8     w=1  l=0.15     ad=0.29 as=0.29 pd=2.58  ps=2.58

.ends ldo_ea
