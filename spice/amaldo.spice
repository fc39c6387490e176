* ----------------------------------------------------------------------------
* amaldo.spice   hybrid digital LDO macro, top level
* ----------------------------------------------------------------------------

.subckt amaldo vin vss vout vref clk en ready

* ----------------------------------------------------------------------------
* Enable drivers
* ----------------------------------------------------------------------------

* ena and enb reach every power-down switch in the macro, about 0.1 pF
XMenb_n  enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMenb_p  enb   en    vin  vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMena_n  ena   enb   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMena_p  ena   enb   vin  vin  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cw_ena   ena   vss   20f
Cw_enb   enb   vss   20f

* ----------------------------------------------------------------------------
* Regulator
* ----------------------------------------------------------------------------

Xbias    vin vss vref ena enb nbias pbias                     ldo_bias
Xcore    vin vss vout vref x xr nbias ena enb                 ldo_core
Xcmp     vin vss xr x clk up nbias pbias ena enb              ldo_comparator
Xcut     vin vss x xr cutoff ena                              ldo_cutoff
Xarray   vin vss vout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15
+        f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+        slow cutoff nbias                                    ldo_array

* estimated wire loads, core to comparator and cut-off detector
Cw_x     x     vss   10f
Cw_xr    xr    vss   10f

* estimated wire load, cut-off detector to the controller and the array
Cw_cut   cutoff vss  10f

* ----------------------------------------------------------------------------
* Controller
* ----------------------------------------------------------------------------

Xctrl    vin vss clk en up cutoff c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
+        c14 c15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 slow
+        ready_core amaldo_ctrl

* READY output buffer
XMrdy1_n rdyb  ready_core vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrdy1_p rdyb  ready_core vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdy2_n ready rdyb       vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrdy2_p ready rdyb       vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Power-down pull-down of VOUT
* ----------------------------------------------------------------------------

* W/L of 1 empties 100 pF in about 2 us and is off while enabled
XMpd     vout  enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends amaldo
