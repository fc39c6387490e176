* ----------------------------------------------------------------------------
* ldo_array.spice   coarse and fine pfet switch array
* ----------------------------------------------------------------------------

.subckt ldo_array vin vss vout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13
+ c14 c15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14

* ----------------------------------------------------------------------------
* Coarse units
* ----------------------------------------------------------------------------
* L=0.18 rather than 0.15 because the minimum length leaks about 45 nA/um at
* ff_hot with VOUT pulled to VSS, which alone would exceed the power-down
* budget. W=11.2 gives 0.41 mA at ss_hot, 1.62 V, VSD 0.22 V and stays below
* 1.5 mA at ff_hot, 1.98 V. Drivers are near minimum size, which still gives
* gate edges well under 1 ns, and their PMOS is L=0.18 for the same leakage.

XMdn_c0  gc0  c0  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c0  gc0  c0  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c0  vout gc0  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c1  gc1  c1  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c1  gc1  c1  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c1  vout gc1  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c2  gc2  c2  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c2  gc2  c2  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c2  vout gc2  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c3  gc3  c3  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c3  gc3  c3  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c3  vout gc3  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c4  gc4  c4  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c4  gc4  c4  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c4  vout gc4  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c5  gc5  c5  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c5  gc5  c5  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c5  vout gc5  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c6  gc6  c6  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c6  gc6  c6  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c6  vout gc6  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c7  gc7  c7  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c7  gc7  c7  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c7  vout gc7  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c8  gc8  c8  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c8  gc8  c8  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c8  vout gc8  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c9  gc9  c9  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c9  gc9  c9  vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c9  vout gc9  vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c10 gc10 c10 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c10 gc10 c10 vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c10 vout gc10 vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c11 gc11 c11 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c11 gc11 c11 vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c11 vout gc11 vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c12 gc12 c12 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c12 gc12 c12 vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c12 vout gc12 vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c13 gc13 c13 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c13 gc13 c13 vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c13 vout gc13 vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c14 gc14 c14 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c14 gc14 c14 vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c14 vout gc14 vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

XMdn_c15 gc15 c15 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_c15 gc15 c15 vin vin  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsw_c15 vout gc15 vin vin sky130_fd_pr__pfet_01v8 w=11.2 l=0.18 nf=4 ad=1.624 as=2.436 pd=12.36 ps=18.54

* ----------------------------------------------------------------------------
* Fine units
* ----------------------------------------------------------------------------
* W=0.74 instead of 11.2/16 because the narrow single finger carries less
* current per um. Sixteen fine units then equal one coarse unit at tt, within
* about 10% at the other corners.

XMdn_f0  gf0  f0  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f0  gf0  f0  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f0  vout gf0  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f1  gf1  f1  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f1  gf1  f1  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f1  vout gf1  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f2  gf2  f2  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f2  gf2  f2  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f2  vout gf2  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f3  gf3  f3  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f3  gf3  f3  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f3  vout gf3  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f4  gf4  f4  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f4  gf4  f4  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f4  vout gf4  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f5  gf5  f5  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f5  gf5  f5  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f5  vout gf5  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f6  gf6  f6  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f6  gf6  f6  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f6  vout gf6  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f7  gf7  f7  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f7  gf7  f7  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f7  vout gf7  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f8  gf8  f8  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f8  gf8  f8  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f8  vout gf8  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f9  gf9  f9  vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f9  gf9  f9  vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f9  vout gf9  vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f10 gf10 f10 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f10 gf10 f10 vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f10 vout gf10 vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f11 gf11 f11 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f11 gf11 f11 vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f11 vout gf11 vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f12 gf12 f12 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f12 gf12 f12 vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f12 vout gf12 vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f13 gf13 f13 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f13 gf13 f13 vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f13 vout gf13 vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

XMdn_f14 gf14 f14 vss vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMdp_f14 gf14 f14 vin vin  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsw_f14 vout gf14 vin vin sky130_fd_pr__pfet_01v8 w=0.74 l=0.18 ad=0.215 as=0.215 pd=2.06 ps=2.06

* ----------------------------------------------------------------------------
* Gate wires
* ----------------------------------------------------------------------------
* Estimated wire load, driver to switch gate
Cw_gc0   gc0   vss  2f
Cw_gc1   gc1   vss  2f
Cw_gc2   gc2   vss  2f
Cw_gc3   gc3   vss  2f
Cw_gc4   gc4   vss  2f
Cw_gc5   gc5   vss  2f
Cw_gc6   gc6   vss  2f
Cw_gc7   gc7   vss  2f
Cw_gc8   gc8   vss  2f
Cw_gc9   gc9   vss  2f
Cw_gc10  gc10  vss  2f
Cw_gc11  gc11  vss  2f
Cw_gc12  gc12  vss  2f
Cw_gc13  gc13  vss  2f
Cw_gc14  gc14  vss  2f
Cw_gc15  gc15  vss  2f
Cw_gf0   gf0   vss  1f
Cw_gf1   gf1   vss  1f
Cw_gf2   gf2   vss  1f
Cw_gf3   gf3   vss  1f
Cw_gf4   gf4   vss  1f
Cw_gf5   gf5   vss  1f
Cw_gf6   gf6   vss  1f
Cw_gf7   gf7   vss  1f
Cw_gf8   gf8   vss  1f
Cw_gf9   gf9   vss  1f
Cw_gf10  gf10  vss  1f
Cw_gf11  gf11  vss  1f
Cw_gf12  gf12  vss  1f
Cw_gf13  gf13  vss  1f
Cw_gf14  gf14  vss  1f

.ends ldo_array
