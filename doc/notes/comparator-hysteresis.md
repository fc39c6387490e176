# Comparator hysteresis from the SR latch load

## 1. Symptom

In the first cut of ldo_comparator the StrongARM outputs oa and ob drove a NAND SR latch directly. On the comparator bench at tt, with the input ramped up and then back down, the output rose at +3.2 mV and fell at -3.2 mV. The decision therefore depended on the state the latch held, by about 6 mV at the latch input.

## 2. Cause

Each StrongARM output saw the gate of one latch NAND input. The gate capacitance of those inputs depends on the state of the NAND outputs (channel formed or not, and Miller coupling to an output that switches or stays), so oa and ob were loaded unequally. The side with the lighter load fell first, which favoured the decision already held.

## 3. Fix

Two equal inverters now buffer oa and ob, and the SR latch is a NOR pair driven by the inverter outputs. Both inverters start every evaluation in the same state, so the load on the StrongARM no longer depends on the stored bit. The same ramp at tt, 1 mV per decision, now flips at +0.2 mV going up and at -0.2 mV going down. The bench takes the offset as the mean of the up and down flips, so any residual memory is averaged out of offset_mv.
