# amaldo_ctrl: co-simulation bit order

## 1. Failure

The first co-simulation view listed the digital nodes of the d_cosim instance from bit 0 upwards. With EN and CLK running, every output of the controller stayed low in a plain ngspice run, while the same RTL in an Icarus testbench moved the code as expected.

## 2. Cause

d_cosim maps the first node of a bracket to the top bit of the Verilog vector. CLK reached the comparator bit, which the bench held high, so the controller saw no clock.

## 3. Fix

flow/ctrl_views.py lists the nodes from the top bit down, for the input vector {cmp, en, clk} and for the output vector {ready, fine, coarse}. A run of both views side by side (co-simulation and cells, tt, CLK at 10 MHz, cmp high) gave READY at 0.962 us and the first coarse step at 1.262 us in each.
