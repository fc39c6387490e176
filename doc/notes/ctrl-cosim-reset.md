# amaldo_ctrl: co-simulation view without a reset

## 1. Failure

Benches that start with EN already high, so that the operating point is the enabled one, left every controller output low. A bench that raised EN after time zero worked.

## 2. Cause

Icarus starts every flip-flop unknown. The controller resets only on a falling edge of EN, and an EN that is high from time zero has none, so the code stayed unknown and the output bridges drove zero.

## 3. Fix

The co-simulation wrapper (rtl/amaldo_ctrl_cosim.sv) pulses its own copy of EN low for 1 ps at time zero, which is the state after EN has been low. The synthesised controller has no such pulse, so the benches that use the cell view (quiescent, power_down) start with EN low.
