* ----------------------------------------------------------------------------
* ldo_comparator.spice   preamp, StrongARM latch and SR latch
* ----------------------------------------------------------------------------

.subckt ldo_comparator vin vss inp inn clk out nbias pbias ena enb
* nbias is not used here. The port keeps the common bias interface.

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------
* The input pair sits in its own well tied to the tail, because X can be as
* little as 0.55 V below VIN and the body effect would eat the tail's headroom.

* Tail from pbias. W=8 would give 4 uA at the diode's VSD, but the tail runs
* at about 0.25 V, where the short L=1 device gives 2.3 to 2.6 uA.
XMtail  tail  pbias  vin   vin   sky130_fd_pr__pfet_01v8     w=8  l=1   ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, lvt for headroom, 29 um2 each for about 3 mV of offset
XMia    pa    inp    tail  tail  sky130_fd_pr__pfet_01v8_lvt w=16 l=1.8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMib    pb    inn    tail  tail  sky130_fd_pr__pfet_01v8_lvt w=16 l=1.8 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* diode loads with cross-coupled positive feedback at half their gm, for a
* gain of about 5.3 and a level that suits the latch inputs
XMla    pa    pa     vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XMlb    pb    pb     vss   vss   sky130_fd_pr__nfet_01v8     w=1   l=5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XMxa    pa    pb     vss   vss   sky130_fd_pr__nfet_01v8     w=0.6 l=5  ad=0.174 as=0.174 pd=1.78 ps=1.78
XMxb    pb    pa     vss   vss   sky130_fd_pr__nfet_01v8     w=0.6 l=5  ad=0.174 as=0.174 pd=1.78 ps=1.78

* ----------------------------------------------------------------------------
* Clock gate
* ----------------------------------------------------------------------------
* Every PMOS in the logic is L=0.18, because at L=0.15 an off pfet_01v8 leaks
* about 45 nA/um at ff_hot with 1.98 V across it.
XMgn1   clkb  clk    gm    vss   sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMgn2   gm    ena    vss   vss   sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMgp1   clkb  clk    vin   vin   sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMgp2   clkb  ena    vin   vin   sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMcn    clkg  clkb   vss   vss   sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMcp    clkg  clkb   vin   vin   sky130_fd_pr__pfet_01v8     w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1

* ----------------------------------------------------------------------------
* StrongARM latch
* ----------------------------------------------------------------------------
* Inputs at W=1 L=1 for matching. They are kept small because their gate
* charge kicks pa and pb on each edge, and that kick reaches X through the
* input pair's overlap capacitance.
XMst    ts    clkg   vss   vss   sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsa    da    pa     ts    vss   sky130_fd_pr__nfet_01v8     w=1  l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb    db    pb     ts    vss   sky130_fd_pr__nfet_01v8     w=1  l=1    ad=0.29 as=0.29 pd=2.58 ps=2.58
XMna    oa    ob     da    vss   sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb    ob    oa     db    vss   sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa    oa    ob     vin   vin   sky130_fd_pr__pfet_01v8     w=1  l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb    ob    oa     vin   vin   sky130_fd_pr__pfet_01v8     w=1  l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset to VIN while the clock is low
XMra    oa    clkg   vin   vin   sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrb    ob    clkg   vin   vin   sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrda   da    clkg   vin   vin   sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMrdb   db    clkg   vin   vin   sky130_fd_pr__pfet_01v8     w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* Equal inverters buffer the latch outputs. Driving the SR latch directly
* loaded oa and ob unequally, depending on the state held, and gave a
* hysteresis of +-3 mV at the input.
XMsan   sa    oa     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsap   sa    oa     vin   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMsbn   sb    ob     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsbp   sb    ob     vin   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* q = nor(sa, qn, enb), cleared by sa and held low in power-down
XMqn1   q     sa     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqn2   q     qn     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqn3   q     enb    vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMqp1   qp1   sa     vin   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqp2   qp2   qn     qp1   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMqp3   q     enb    qp2   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* qn = nor(sb, q), set by sb
XMnn1   qn    sb     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnn2   qn    q      vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnp1   qnp   sb     vin   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMnp2   qn    q      qnp   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* out = not qn
XMon    out   qn     vss   vss   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMop    out   qn     vin   vin   sky130_fd_pr__pfet_01v8     w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Wires
* ----------------------------------------------------------------------------
* Estimated wire load, core to comparator inputs
Cw_inp  inp   vss  5f
Cw_inn  inn   vss  5f

.ends ldo_comparator
