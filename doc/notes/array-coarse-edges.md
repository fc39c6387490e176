# ldo_array: coarse switch edges

## 1. Failure

Each coarse unit switched in under 1 ns, faster than the FVF can follow, so every coarse step during settling bumped VOUT, by about 33 mV at tt and 56 mV at ff_hot. A coarse step must not move VOUT beyond the ripple bound of 10 mVpp from 200 ns after a load edge.

## 2. Cause

A step of 0.8 mA (tt) or 1.4 mA (ff_hot, 1.98 V) reaches VOUT before X has moved, so the 100 pF output takes the charge until the FVF catches up, 10 to 20 ns later. The size of the bump falls with the time over which the current changes.

## 3. Attempts

Each attempt below was run on load_step with the code probed, on array, or both.

| Attempt | What changed | Result |
|---|---|---|
| 1 | An ideal resistor in series with every coarse gate, as a probe only (time constants 15, 37 and 75 ns) | Bumps of 20, 10 and 5 mV at tt. At 37 ns and more the walk after a 0 to 5 mA step overshot by one more coarse unit, because the comparator decided before the step was complete, and at ff_hot MPA fell to 0.06 mA. A borrow with slow coarse and fast fine units moved VOUT by 52 to 56 mV at ff_hot. |
| 2 | Starved drivers on every coarse and fine gate, ramps matched for borrows and carries | With the pull-down of each gate starting at the switch threshold, a borrow or carry still left 6 to 47% of a coarse step outside the settled currents for 10 to 20 ns, depending on the corner (array). A carry then moved VOUT by 7 mV at ss_hot. |
| 3 | Starved ramps for coarse moves only, fast drivers for carries and borrows, chosen by the controller | Kept. Figures below. |

## 4. Fix

Each coarse gate has two drivers. A starved inverter ramps the gate from bias lines (nbias, and pslow derived from it), and its pull-down first drops the gate through an lvt follower to the switch threshold, so the current starts to move at the code edge. A tri-state inverter switches the gate in under 1 ns. The controller raises slow for the cycles in which the code edge is a coarse move, a take-back or a clear, and holds it low for carries and borrows, in which a coarse unit and fifteen fine units must change together. Fine units keep their fast drivers, since a fine step moves VOUT by only 2 to 3 mV. In power-down slow is low and the fast drivers hold every gate at VIN. Every PMOS that holds the full supply in power-down keeps L = 0.18 um or more.

The array bench gives the figures below at 1.62 and 1.98 V.

| Corner | Switching on, 10 to 90% | Switching off, 90 to 10% | Done after the code edge | Carry and borrow charge |
|---|---|---|---|---|
| tt | 16.9 to 20.0 ns | 22.8 to 25.2 ns | 36.3 to 40.1 ns | 0.20 to 0.28 step·ns |
| ss_cold | 14.4 to 18.3 ns | 24.4 to 27.3 ns | 39.0 to 42.9 ns | 0.17 to 0.26 step·ns |
| ss_hot | 18.6 to 21.2 ns | 24.0 to 25.9 ns | 37.3 to 40.7 ns | 0.19 to 0.33 step·ns |
| ff_hot | 18.8 to 21.3 ns | 24.0 to 25.8 ns | 37.6 to 41.0 ns | 0.21 to 0.30 step·ns |

The ramps end before the comparator decides, 50 ns after the code edge, so the walk after a 0 to 5 mA step takes the same codes as with fast edges. The steps of that walk now bump VOUT by 20 to 26 mV at tt, 33 to 36 mV at ff_hot and 8 to 18 mV at ss_hot, against 30 to 36 mV and 51 to 56 mV before (load_step with the code probed). Steady ripple at 5 mA is 4.1 mVpp at tt and 5.8 mVpp at ff_hot, as before. The coarse step ratios, the fine unit and the power-down leakage are unchanged.

## 5. Open

The bumps still exceed the 10 mVpp ripple bound at tt and ff_hot. Ramps long enough to meet it (attempt 1, 75 ns) overrun the comparator's decision, so the remaining reduction has to come from a faster FVF response to a current step.
