# ap-boost-engaged: FVF margin while the droop boost conducts

## 1. Failure

tb/loop.sp holds the boost engaged by DC currents through the detector resistors that put both detector gates 15 mV below rest, the displacement that ap_wake showed 30 to 50 ns after the wake-up step at ff_hot. The extra current that MB then draws is fed into X, as the damping capacitor does in a real droop, so that M2 stays at its rest current. In that state the FVF margin falls below 45 degrees at ff_hot, while every other corner keeps 60 degrees or more. The table below gives boost_margin_deg (loop, schematic) for the kept design.

| Corner  | 0 mA | 5 mA |
|---------|------|------|
| tt      | 63.7 | 63.4 |
| ss_cold | 62.5 | 78.6 |
| ss_hot  | 68.0 | 73.7 |
| ff_hot  | 23.1 | 14.7 |

The figure is the smaller of the AP and FVF margins in that state, and at ff_hot it is the FVF loop's. Over 20 mismatch samples at ff_hot with 5 mA the FVF loop's boost margin spanned -15.8 to 57.7 degrees, so a few samples are unstable while the boost is held engaged.

In the transient the state is short. After the wake-up step at ff_hot, ap_wake shows a ring of about 3 mVpp near 90 MHz that dies within about 60 ns, as the detector gates settle and N1 falls back. The first circuit, whose detector gates settled through about 1 us, rang at 20 mVpp for 150 ns there.

## 2. Cause

Once MD conducts, the boost adds a transconductance from VOUT to X of 30 times the detector's, several times that of M2. The FVF crossover at ff_hot and 5 mA rises from about 45 MHz to 80 to 90 MHz, where X and the output phase have little left. The boost must pull X down by 0.3 to 0.7 V within a few ns, so its large-signal gain cannot be lowered much without raising the undershoot.

## 3. Attempts

The attempts below were judged on the boost state of tb/loop.sp at ff_hot with 5 mA, on tb/ap.sp and on ap_wake. Some ran on earlier pass-device sizes, as noted.

| Attempt | Change | Boost margin at ff_hot, 5 mA | Cost |
|---------|--------|------------------------------|------|
| 1 | detector pull-down at 4 times the pull-up, so the boost rests further off (MPA 360/0.25) | 58.2 degrees at a 15 mV displacement, 41.3 at 30 mV | undershoot 149.7 mV at ss_hot (tb/ap.sp) |
| 1a | pull-down at 3 times the pull-up (MPA 260/0.18) | no better at 30 mV | the step after a release undershot 155 mV at tt (ap_wake) |
| 2 | MB behind a cascode that caps it near 300 uA | 13.1 degrees | undershoot 182.7 mV at ss_hot (tb/ap.sp), 207 mV at tt (ap_wake) |
| 3 | MB fed through a PMOS from X whose gate holds X's level before the droop, so the boost stops once X has fallen | not run | X stopped 0.2 V short at ss_hot and VOUT fell by 1.32 V (tb/ap.sp) |
| 4 | damping of X lowered while N1 is raised, by feeding MD's current into MDN's diode (kept) | 15.7 degrees at 1:1, 22.2 at 12:1 | 12:1 raised the undershoot to 117 mV at tt and 125 mV at ss_hot (tb/ap.sp) |
| 5 | MDN at 1:20 with 8 pF of damping | 26.8 degrees | undershoot 117 mV at tt (tb/ap.sp) against 102 |

Attempt 4 at 1:1 was kept. MDR was later widened to 8.4 um for the FVF margin under mismatch (see the note on the boost and mismatch), which also lowers N1's rest level. The row boost_margin stays pending with 14.7 degrees at ff_hot and 5 mA as its best figure. A boost that acts only on large signals (a comparator with hysteresis driving a fixed charge into X) is the next thing to try.

## 4. Held state and later changes

The current fed into X in the held state was first taken as the rise of the supply current once the detector gates were moved. That rise also counts the light-load bleed, which follows X, and at ff_hot without load some mismatch samples then settled with VOUT at 0.3 V, so their margins meant nothing. tb/loop.sp now finds by bisection the least current that keeps X from falling below its level without the boost. That current is 10.8 uA at ff_hot without load, 4.1 uA at ff_hot with 5 mA, and near zero at the other corners, where M2 carries MB's current at DC without moving X.

The boost itself stays linear, with the changes listed in the note on a droop boost without small-signal gain (section 5), which also gives the boost margins of the kept design. The row stays pending with 17.5 degrees at ff_hot and 5 mA.

A transient shows the boost engaged more deeply than the held state. On tb/ap_release.sp, when the clamp hands VOUT back to the FVF after the release at 4 us, VOUT is still falling by about 1 mV/ns, and N1 rises to 0.77 V at ss_hot against 0.50 V at rest. X then rings between 0.75 and 1.13 V with a period of 36 to 54 ns, and its peak-to-peak swing falls to 0.56 to 0.78 of itself per period. That is a log decrement of 0.25 to 0.58, a damping ratio of 0.04 to 0.09, and by PM of about 100 zeta some 4 to 9 degrees. VOUT rings at 14.0 mVpp from 200 to 400 ns after the release. The stage before the wire-load changes gave a decrement near 0.85 (about 13 degrees) and 12.3 mVpp in the same place. tb/loop.sp gives 63.5 degrees at ss_hot for its held state, so that state does not cover this hand-over. On the whole circuit the controller removes its units in a way that does not bring it about, and load_step shows 2.1 mVpp or less after its releases.
