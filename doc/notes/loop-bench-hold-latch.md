# loop-bench-hold-latch: the loop bench's operating points and the start-hold latch

## Failure

The CI run of commit ab13fec (2026-12-22) gave no value for the loop margins in 19 runs of the loop bench, each with "positive feedback at the lowest frequency" from tb/figures.py: loop_margin, fvf_margin and boost_margin at ss_hot without load, and 18 of the 80 mismatch runs of loop_margin_mismatch and fvf_margin_mismatch. In signoff/core.toml the planted fault cd_on_x was not caught, because its loop run at tt and 5 mA gave no value in place of a failing one.

## Cause

The start hold of the AP stage is a latch, and while EN is high it has two states. The loop bench takes a DC operating point for each state of the loop (set current, code 0 at full load, boost engaged, clamp conducting), and the solver may end in either. In the faulted run at tt and 5 mA, the code-0 state ended with HOLD at 1.55 V, HOLDB at 0 V, HDB at 0.79 V, PARK at 0.81 V, VSET at 0.50 V and VOUT at 1427 mV: the EA is held, so the AP loop is open and its return ratio at 1 kHz is -0.81. A run of the clamp state without the fix ended with HOLD at 1.8 V and VOUT at 1.8 V. The fault only moves Cd, which carries no DC current; the extracted netlist's other node order was enough to steer the solver there.

## Fix

The bench ties HOLD to VSS and HOLDB to VIN through 1 kohm each. In the state after start-up these carry no current (HOLD reads 45 nV), and they leave the held state no operating point. A `.nodeset` of HOLD at 0 V and HOLDB at VDD was tried first: the solver still ended with HOLD at 1.55 V in the same run. Each state's operating point now also checks HOLD and stops the bench with an error if it reads above 0.9 V.

With the fix, `signoff sim signoff/core.toml loop --corner tt` gives core_loop_margin 64.4 to 76.3 deg and core_fvf_margin 65.2 to 72.4 deg, and the same run with tests/faults/cd_on_x.patch applied gives 3.1 and 1.2 deg without load and 74.9 and 23.3 deg at 5 mA, so the fault fails the row at both loads.

## What this leaves open

The held state is an operating point of the circuit, not only of the bench. A wake-up can reach it only if VSET never catches up with VOUT, which the next note on the start hold follows (doc/notes/ap-hold-high-vout.md).
