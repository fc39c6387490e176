# amaldo_ctrl: a partial release clears the whole array

## 1. Failure

When the load falls by more than MPA's set current but not to zero, the cut-off flag rises and the controller clears both registers, so MPA must then carry the whole remaining load. A run of the whole circuit with the core extracted (a copy of tb/load_step.sp with its load schedule changed, run once with `signoff sim` at ss_hot and ss_cold, code, X, N1 and NS probed) gave the figures below. The load rose from 0 to 5 mA at 2 us.

| Load change | ss_hot | ss_cold |
|---|---|---|
| 5 to 3.4 mA at 6 us, VOUT peak and then dip within 0.3 us | 1.451 V, 1.343 V | 1.446 V, 1.330 V |
| 3.4 to 5 mA 0.3 us later, VOUT minimum | 1.315 V | 1.335 V |
| 5 to 2.5 mA (code 146 to 0), VOUT minimum within 0.3 us | 1.293 V | not run |

No row of the specification covers a partial release, and every dip stayed within the 150 mV undershoot bound. Each is still a dip of 55 to 105 mV that follows a fall of the load, which a user would not expect.

## 2. Cause

The flag tells the controller only that the array carries more than the load. Clearing the whole code was chosen so that a full release empties the array within about 100 ns (see the note on the slow unwind after a release). For a partial release it removes more current than the excess, and MPA then takes a step of up to the remaining load, with the droop boost and the damping as for a load step.

## 3. Status

Open. A fix would remove coarse units in proportion, for example halving the coarse register at each clock edge while the flag is high, so that a full release still empties in four or five edges and a partial one stops once MPA conducts again. The controller's rules, the random-state bench and the whole-circuit rows would have to be rerun with it.
