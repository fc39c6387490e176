# ldo_array: coarse switch edges

## 1. Failure

Each coarse unit first switched in under 1 ns, faster than the FVF can follow, so every coarse step during settling bumped VOUT, by about 33 mV at tt and 56 mV at ff_hot. Ramps of about 20 ns, which ended before the next decision 50 ns after the code edge, still left bumps of 20 to 26 mV at tt and 33 to 36 mV at ff_hot. A coarse step must not move VOUT beyond the ripple bound of 10 mVpp from 200 ns after a load edge.

## 2. Cause

A step of 0.8 mA (tt) or 1.4 mA (ff_hot, 1.98 V) reaches VOUT before X has moved, so the 100 pF output takes the charge until the FVF catches up, 10 to 20 ns later. After that the FVF's finite gain leaves an offset that the EA removes over about 50 ns. The bump therefore falls with the time over which the current changes, and it falls further where the current changes smoothly, because the ring figure is taken about a 100 ns running mean.

## 3. Attempts

Each attempt below was run on load_step with the code probed, on array, or both.

| Attempt | What changed | Result |
|---|---|---|
| 1 | An ideal resistor in series with every coarse gate, as a probe only (time constants 15, 37 and 75 ns) | Bumps of 20, 10 and 5 mV at tt. At 37 ns and more the walk after a 0 to 5 mA step overshot by one more coarse unit, because the comparator decided before the step was complete, and at ff_hot MPA fell to 0.06 mA. A borrow with slow coarse and fast fine units moved VOUT by 52 to 56 mV at ff_hot. |
| 2 | Starved drivers on every coarse and fine gate, ramps matched for borrows and carries | With the pull-down of each gate starting at the switch threshold, a borrow or carry still left 6 to 47% of a coarse step outside the settled currents for 10 to 20 ns, depending on the corner (array). A carry then moved VOUT by 7 mV at ss_hot. |
| 3 | Starved ramps for coarse moves only, fast drivers for carries and borrows, chosen by the controller; about 20 ns | Bumps of 20 to 26 mV at tt and 33 to 36 mV at ff_hot |
| 4 | Ramps of 50 to 250 ns with the controller dropping the decisions taken during a ramp | Ten variants, recorded in the note on ringing after coarse moves and releases. Kept: figures below. |

## 4. Fix

Each coarse gate has two drivers. A starved inverter ramps the gate from bias lines (nbias, and pslow derived from it), and its pull-down first drops the gate through an lvt follower to just above the switch threshold, so the current starts to move at the code edge and then follows an S curve. A tri-state inverter switches the gate in under 1 ns. The controller raises slow for the cycles in which the code edge is a coarse move, a take-back or a clear, and keeps it high through the decisions that it then drops, two after a step up (one from the fifth step up of a walk) and three after a step down. It holds slow low for carries and borrows, in which a coarse unit and fifteen fine units must change together. Fine units keep their fast drivers, since a fine step moves VOUT by only 2 to 5 mV.

The pull-down carries about 0.14 uA and the pull-up about 0.09 uA at tt and 1.98 V. The pull-up is the weaker because a step down comes while MPA carries little, where the FVF output is softer, and because a step down that is not quite complete when the next decision is taken does no harm. Both mirror devices are narrow and long, and their currents were set on the array bench rather than from their ratios, because narrow pfet_01v8 devices carry much more per um than the wide diode they copy.

The array bench gives the figures below at 1.62 and 1.98 V.

| Corner | Step up, 10 to 90% | Step up done | Step down, 90 to 10% | Step down done | Clear of four units, 90 to 10% | Carry and borrow charge |
|---|---|---|---|---|---|---|
| tt | 103 to 128 ns | 140 to 176 ns | 144 to 181 ns | 174 to 221 ns | 48 to 59 ns | 0.20 to 0.24 step·ns |
| ss_cold | 103 to 140 ns | 148 to 194 ns | 116 to 150 ns | 140 to 179 ns | 40 to 51 ns | 0.18 to 0.23 step·ns |
| ss_hot | 134 to 161 ns | 178 to 218 ns | 210 to 248 ns | 246 to 297 ns | 62 to 72 ns | 0.20 to 0.23 step·ns |
| ff_hot | 99 to 118 ns | 129 to 157 ns | 167 to 197 ns | 203 to 245 ns | 56 to 65 ns | 0.21 to 0.24 step·ns |

Done is the time from the code edge until the unit current is within 10% of its final value. Every step up is done within 218 ns, before the decision that the controller uses next, 250 ns after the code edge, and every step down within 297 ns, before the one 350 ns after it. The coarse step ratios, the fine unit and the power-down leakage (0.11 uA at ff_hot and 1.98 V) are unchanged. These figures are those of the four-finger coarse unit. With the coarse unit of sixteen fine fingers (doc/notes/array-carry-step.md) every step up is done within 222 ns and every step down within 318 ns (array bench at the same corners and supplies).

## 5. Clear

A cut-off empties the code outputs at once, and the controller raises slow at the same moment. On the first array bench run with this, four coarse units fell in 0.8 ns instead of ramping. The code and slow changed together, and for a fraction of a nanosecond a falling code bit met a fast pull-up that slow had not yet disabled, which charged the 15 fF gate to VIN. The cutoff flag itself, which causes the clear, now also reaches the array. A NOR of slow and cutoff, with a wide NMOS on the cutoff input so that it trips near 0.5 V, below the controller's own threshold, disables the fast drivers before any code bit can fall. The same input adds twenty times the normal diode current to pslow while the flag is high, so four coarse units fall from 90 to 10% of their current in 15 to 26 ns, and are within 10% of off 31 to 46 ns after the code edge (array bench, every corner at 1.62 and 1.98 V), instead of the 120 to 250 ns of a step down. The bench raises cutoff 2 ns before the code empties.

The boost was first 2.6 times the pull-up current, and the clear took 40 to 72 ns. After a release the clamp then held VOUT near its peak until the array had left, and its return ran into the ring window. A clear on the fast drivers, in under 1 ns, was also tried. It gave no lower ring figure and deepened the undershoot of a step 0.3 us after the release. The figures are in section 3 of the note on the walk at low supply and the return after a burst.

In power-down ldo_cutoff now holds cutoff low rather than high, because a high flag would disable the fast drivers that hold every gate at VIN while the bias is off.

## 6. Open

The first four coarse steps up of a walk still take 300 ns each, and the later ones 200 ns (section 2 of the note on the integrator rules).
