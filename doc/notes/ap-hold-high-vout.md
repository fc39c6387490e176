# ap-hold-high-vout: the start hold with VOUT high, and a load while it holds

## Question

The start hold latch has a held operating point while EN is high (doc/notes/loop-bench-hold-latch.md). HOLD clears only when VSET has caught up with VOUT, and with VOUT above its final level the EA winds VSET down, so a wake-up with VOUT high could stay parked. A radio burst then meets MPA off.

## Runs

Copies of the ap_blink run folder at tt with the core extracted (from the CI run of commit ab13fec, 2026-12-22), run by hand with ngspice outside CI. A 1 mA source into VOUT from 3 us lifts VOUT onto the clamp (1475 mV) and stops as EN falls at 4 us; the array stays at code 0, and a 0 to 5 mA step follows at a chosen time.

| EN low | VOUT at the return | HOLD cleared | Step at | VOUT minimum |
|---|---|---|---|---|
| 60 ns | 1366 mV (the top-level pull-down drains VOUT while EN is low) | about 5.0 us | 6.0 us | 1261 mV |
| 60 ns | 1366 mV | not before the step | 4.5 us | 3.5 mV |
| 20 ns | 1415 mV | before 5.0 us | 6.0 us | 1286 mV |

With VOUT 15 mV above its level at the return, VOUT still drains by about 60 mV/us while HOLD is set (1418 mV at 4.3 us, 1400 mV at 4.6 us), VSET catches up, and HOLD clears about 1 us after EN returns. No run stayed parked. A run that kept the 1 mA source on through EN low lifted VOUT to 2.35 V, which no load can do; HOLD then waited for VOUT to drain to its level and cleared about 7 us later.

## Finding

A load step while HOLD is set meets the stage parked and VOUT falls at the load over C_OUT, 50 mV/ns for 5 mA on 100 pF: the step 0.44 us after the return took VOUT to 3.5 mV. That is inside the start-up time, and no row steps the load there; the undershoot_wake row steps 2 us after EN rises. The datasheet must say that the load may rise only after the start-up time from every rise of EN, including the return from a short low.

At ss_cold and ss_hot the same 60 ns case with the step 2 us after the return, past the start-up time, took VOUT to 25 mV and 780 mV although HOLD had cleared about 0.9 us after the return. That was a second fault, the droop boost not re-armed, mended in doc/notes/ap-blink-rearm.md and now covered by the row blink_step at every corner.
