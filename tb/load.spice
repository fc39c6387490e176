* ----------------------------------------------------------------------------
* load.spice   bench load: NMOS current sink on 100 pF
* ----------------------------------------------------------------------------

* Output capacitor
* 55 units of 30 x 30 um give 100 pF at tt. m= is safe here because this kit
* capacitor has no mismatch that a bench reads.
.subckt bench_load out vss set
XCout  out  vss  sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* 1:10 sink mirror
* The bench drives one tenth of the load into set. W=10 keeps the diode
* below 1.15 V at ss_hot, and L=0.5 holds the output within 2% of ten times
* the input.
XMset  set  set  vss  vss  sky130_fd_pr__nfet_01v8 w=10  l=0.5 nf=5  ad=1.74 as=2.03 pd=14.3  ps=17.2
XMout  out  set  vss  vss  sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50 ad=14.8 as=15.1 pd=118  ps=121
.ends bench_load
