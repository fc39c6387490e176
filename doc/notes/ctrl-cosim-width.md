# amaldo_ctrl: co-simulation vector width

## 1. Failure

Once the controller gained the output slow, its co-simulation view had 33 outputs in one vector, and every whole-circuit bench that used it ran for more than ten minutes without finishing, where load_step had taken 28 s. A controller alone in a small ngspice deck hung the same way, with every output low.

## 2. Cause

The Icarus interface of d_cosim passes 32 bits of a vector. A test module on this machine hung with an output vector of 33 or 40 bits, and with 64 bits it ran but placed the low word in the high half and dropped the other. A second instance of d_cosim cannot stand in, because the interface runs one Icarus simulation a process and refuses a second.

## 3. Fix

rtl/amaldo_ctrl_cosim.sv keeps one input vector, {cutoff, cmp, en, clk}, and has two output vectors, {ready, fine, coarse} of 32 bits and {slow} of one. With Icarus, d_cosim fills the output nodes port by port in the declared order, each from its top bit, which a test module with a 32-bit and a 1-bit port confirmed. flow/ctrl_views.py lists the nodes in that order. A controller alone then ran 4 us in 0.24 s, with READY at 1.05 us and the first coarse step at 1.35 us for a constant up decision.
