* amaldo quiescent current testbench
* ----------------------------------------------------------------------------
* quiescent.sp   whole macro on transistors, no load, clock running
* ----------------------------------------------------------------------------

.include $ROOT/spice/ldo_core.spice
.include $ROOT/spice/amaldo.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/ctrl/amaldo_ctrl_cells.spice
.include $ROOT/tb/load.spice

Vin     vin   0     {vdd}
Vref    vrefs 0     {vref}
Rref    vrefs vref  10k
Vclk    clks  0     PULSE(0 {vdd} 0 1n 1n 49n 100n)
Rclk    clks  clk   50
Ven     ens   0     PWL(0 0 20n 0 21n {vdd})
Ren     ens   en    50
Iset    0     set   DC 0

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Xload   vout  0     set   bench_load

* EN starts low, because the flip-flops of the cell view take an arbitrary
* state in an operating point. Five whole clock periods once the integrator
* runs.
.control
set num_threads=1
save vin#branch ready
tran 5n 2.5u
meas tran ivin avg i(vin) from=2u to=2.5u
meas tran vready min v(ready) from=2u to=2.5u
let iq = -1e6 * ivin
echo "iq_ua = $&iq"
echo "ready_v = $&vready"
.endc
.end
