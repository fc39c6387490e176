# amaldo_ctrl and ldo_array: ringing after coarse moves and releases

## 1. Failure

The ring rows hold VOUT to at most 10 mVpp about its 100 ns centred running mean, from 200 ns after each load edge to the next. With the controller and array of the previous repair, load_step gave 34.1 mVpp at tt, 42.5 at ss_cold, 44.4 at ss_hot and 41.9 at ff_hot, and wake gave 33.8 to 44.3 mVpp over the same corners (schematic).

## 2. Cause

Two mechanisms set the figure.

1. Coarse moves. Each coarse step changes the array current by up to about 1.5 mA (ff_hot, 1.98 V) within about 20 ns. The FVF takes the step at once, but its output impedance between its own crossover and the EA's correction is about 18 to 30 ohm, and the EA removes the resulting offset with a time constant near 50 ns. A step up bumped VOUT by 40 mV at ff_hot, and the take-back at the end of a walk dipped it by 17 to 20 mV. The ramps could not simply be made longer, because the comparator's next decision came 50 ns after the code edge and a decision that saw only part of a step let the walk run one unit further.
2. Release. After a 5 to 0 mA release the array kept its code until the cut-off flag had been sampled on a rising edge and the code emptied on the following falling edge, up to 150 ns later, and the clamp held VOUT 100 to 190 mV high meanwhile. The array then left within about 45 ns, and VOUT fell steeply through the start of the ring window.

The size of a bump follows the slope of the array current rather than the step itself. With a time constant of 50 ns, a step spread over T gives a bump of roughly the step's own offset times 50 ns / T, and an S-shaped current whose length is twice the 100 ns averaging span leaves little about the running mean.

## 3. Attempts

Every attempt below was run on load_step with `signoff sim` and the code, X, EAO, VSET, NS and N1 probed in a copy of the run deck (schematic). Ramp times are 10 to 90% of the unit current on the array bench at 1.62 and 1.98 V over the four corners. Each attempt included the direct clear of section 4 unless noted.

| Attempt | What changed | Result |
|---|---|---|
| 1 | One blanked decision after every coarse move, take-back and clear; ramps on 52 to 72 ns, off 35 to 55 ns | ff_hot ring 14.5 mVpp, settle 29.5 mV (the take-back at 1 us); ss_hot ring 6.4 mVpp |
| 2 | Two blanked decisions; ramps on 86 to 122 ns, off 37 to 77 ns | ff_hot ring 11.4 mVpp, settle 30.8 mV; tt ring 13.0 mVpp |
| 3 | Pull-down and pull-up longer; on about 110 to 170 ns | ff_hot ring 9.3 mVpp, settle 29.1 mV; tt ring 8.5 mVpp |
| 4 | Pull-up weaker still, off 74 to 132 ns | ff_hot ring 8.4 mVpp, settle 28.2 mV. ss_hot ring 4.1 mVpp, but ripple_heavy 13.0 mVpp, because the walk of nine units at 300 ns each put its take-back into the ripple window, 3 to 4 us after the step |
| 5 | Off 90 to 164 ns | ff_hot ring 7.6 mVpp, settle 24.0 mV; tt ring 4.5 mVpp |
| 6 | One blanked decision after a step up, three after a step down; on 72 to 117 ns, off 104 to 218 ns | ff_hot ring 9.3 mVpp, settle 20.4 mV; ss_hot ring 5.1 mVpp, ripple_heavy 2.2 mVpp |
| 7 | Two after a step up, three after a step down; on 107 to 173 ns | ff_hot ring 8.8 mVpp, settle 19.6 mV, with the step 0.3 us after a release the worst edge; ss_hot ripple_heavy 9.5 mVpp |
| 8 | Attempt 7 with the cut-off flag raising the pull-up current and turning the fast drivers off in the array; on 99 to 161 ns, off 116 to 248 ns | ff_hot ring 7.3 mVpp, settle 18.9 mV; ss_hot ring 6.3 mVpp, ripple_heavy 8.6 mVpp; ss_cold ripple_heavy 8.7 mVpp |
| 9 | Attempt 8 with one blanked decision after a clear instead of three | kept; figures in section 5 |
| 10 | Attempt 9 with one blanked decision after a step up and a ramp pull-down of W 0.5, L 1.5, slightly stronger than in attempt 6 | ff_hot ring 9.1 mVpp, settle 18.7 mV; ss_hot ripple_heavy 2.2 mVpp |

A flag for MPA above about 2.5 times its set current was also drawn in ldo_cutoff, to shorten the blanking while a walk is far from its end. On the cutoff bench it asserted at 3.1 times the set current at tt and 2.7 times at ff_hot, and it could not be brought much lower, because it must stay above the set current plus the largest coarse step at ff_hot with margin for mismatch. At 1.62 V MPA barely reaches that level, so the long walks at ss_hot and ss_cold, which it was meant to shorten, would have gained about 0.3 us. It was not kept, and no whole-circuit run was made with it.

## 4. Fix

The controller drops the comparator decisions taken while a coarse unit ramps: two after a step up, three after a step down, and one after a clear that emptied a coarse unit. slow stays high through those cycles, so every ramp ends on its slow drivers. The array's coarse ramps are five to nine times as long as before and S-shaped: a step up takes 99 to 161 ns and a step down 116 to 248 ns. Steps down are slower because they come while MPA carries little and the FVF output is softer. The rules are in the note on the integrator rules, and the drivers in the note on the coarse switch edges.

The cut-off flag now sets kill in the controller, which drives every code output low and slow high at once, and holds them until the clear on the next falling edge. In the array the flag raises the pull-up current 2.6 times, so four coarse units leave in 40 to 72 ns, and it turns the fast drivers off through an input that trips below the controller's threshold, so that the code never falls while the fast pull-ups are enabled.

## 5. Results

The table below gives the kept design on load_step and wake at each corner (schematic), with the figures before the change in parentheses.

| Corner | load_step ring, mVpp | load_step settle, mV | ripple_heavy, mVpp | wake ring, mVpp | wake settle, mV |
|---|---|---|---|---|---|
| tt | 4.3 (34.1) | 8.3 (4.3) | 5.5 (5.6) | 3.9 (33.8) | 8.3 (3.3) |
| ss_cold | 4.9 (42.5) | 6.7 (16.3) | 8.7 (2.0) | 5.0 (41.2) | 3.8 (16.3) |
| ss_hot | 6.3 (44.4) | 8.6 (17.7) | 8.6 (2.6) | 2.8 (44.3) | 5.3 (17.7) |
| ff_hot | 7.2 (41.9) | 18.9 (4.7) | 6.9 (6.9) | 5.8 (39.7) | 18.9 (4.7) |

The worst edge at ff_hot is the step 0.3 us after a release (7.2 mVpp), then the first step (6.0 mVpp), where the fine dither alone gives about 5 mVpp about the mean. The settle figure at ff_hot is the dip of the take-back 1.25 us after the step. Undershoot stays at 90.7 to 133.6 mV, except that the step 0.3 us after a release at ss_cold now undershoots 117.6 mV against 105.2 mV before, because VOUT returns from the clamp sooner and the wound-down EA pulls it 39 mV below VREF just as the step comes. The other rows were run once on the kept design: startup 0.48 to 1.06 us over the four corners, accuracy 4.8 mV (mean plus three sigma, ss_cold, 20 samples), quiescent 98.9 uA at tt (99.0 before), power-down 1.23 uA at ff_hot (1.22 before), and the controller's own supply current at tt without load 6.7 uA.

## 6. Open

The walk after a 0 to 5 mA step now takes 300 ns a unit, and at ss_cold and ss_hot, with nine or ten units, its last coarse change comes 3.05 to 3.35 us after the step. ripple_heavy, taken 3 to 4 us after the step, rose to 8.7 mVpp there, 1.3 mVpp inside its limit. A faster walk needs either a FVF whose output impedance is lower between its crossover and the EA's correction, so that shorter ramps would do, or a ramp-done signal from the array, so that the controller blanks only as long as a ramp actually lasts. The second would also let the low-supply corners, whose units are small, walk at 200 ns a unit.

This item is taken up in the note on the walk at low supply and the return after a burst.
