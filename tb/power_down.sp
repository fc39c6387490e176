* amaldo power-down testbench
* ----------------------------------------------------------------------------
* power_down.sp   whole macro on transistors, EN low, clock running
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
Ven     ens   0     DC 0
Ren     ens   en    50
Iset    0     set   DC 0

Xdut    vin   0     vout  vref  clk  en  ready  amaldo
Xload   vout  0     set   bench_load

* Five whole clock periods after the first
.control
set num_threads=1
save vin#branch vout ready
tran 5n 0.6u
meas tran ivin avg i(vin) from=0.1u to=0.6u
meas tran vpd avg v(vout) from=0.1u to=0.6u
meas tran vready max v(ready) from=0.1u to=0.6u
let ipd = -1e6 * ivin
let vout_mv = 1e3 * vpd
echo "ipd_ua = $&ipd"
echo "vout_pd_mv = $&vout_mv"
echo "ready_v = $&vready"
.endc
.end
