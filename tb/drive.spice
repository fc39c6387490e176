* ----------------------------------------------------------------------------
* drive.spice   bench logic driver: inverter of kit devices
* ----------------------------------------------------------------------------

* The devices of the kit's sky130_fd_sc_hd__inv_1, so that a block sees the
* real levels and edges of a logic output. The source ahead of it is
* inverted.
.subckt bench_drive in out vdrv vss
XMn  out  in  vss   vss   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMp  out  in  vdrv  vdrv  sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends bench_drive
