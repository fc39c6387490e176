# ----------------------------------------------------------------------------
# synth.tcl   controller synthesis to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/amaldo_ctrl.sv --top amaldo_ctrl
synth -top amaldo_ctrl -flatten

# Mapping
# The front end gives kill an asynchronous load, which the cell mapper does
# not know, so it becomes a flip-flop with set and reset first. The low-power
# cells need supplies that the macro does not have.
dfflegalize -cell {$_DFFSR_PNN_} x {t:$_ALDFF*}
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

tee -o $out/amaldo_ctrl.stat stat -liberty $liberty
write_verilog -noattr $out/amaldo_ctrl.v
write_json $out/amaldo_ctrl.json
