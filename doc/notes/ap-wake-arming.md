# ap-wake-arming: droop boost unarmed after the soft start

## 1. Failure

tb/ap_wake.sp steps the load from 0 to 5 mA 2 us after EN rises, releases it, and steps it again 0.3 us and 2 us after the release. With the first circuit the wake-up step undershot 778.6 mV at ss_cold and 166.0 mV at tt, and N1 sat at 0 V when the step came.

## 2. Cause

Probing N1, gp, gn and pb confirmed the suspected cause and showed a second one. The soft start moves VOUT by 1.4 V in about 0.3 us, and CC and CN couple that ramp onto both detector gates.

- gn rose to 1.3 V at ss_cold and settled through XRn and CN with a time constant of about 0.43 us, so it was still 30 mV high 2 us after EN. MN1 then sank several times its rest current and held N1 at 0 V against MK.
- gp rose to 2.0 V, above VIN, and its charge flowed through XRb into pb. The only pull-down of pb is a 0.5 uA sink, so pb stayed above VIN and fell at about 0.55 V/us, with gp following it.

## 3. Fix

Both detector resistors were shortened, to 56 um (XRb) and 38 um (XRn), for time constants of about 35 ns. The sink of pb is gated from gn instead of nbias. gn rises with the same ramp and opens the sink, while at rest gn sits at nbias, so the bias is unchanged. The short time constant also lets the boost release within about 100 ns of a droop, which bears on its stability (see the note on the engaged boost).

The table below gives the undershoot of the wake-up step (ap_wake, undershoot_first_mv, schematic) before and after the change.

| Corner  | First circuit | Resistors at 200 and 135 um | Final |
|---------|---------------|-----------------------------|-------|
| tt      | 166.0         | 95.3                        | 109.1 |
| ss_cold | 778.6         | 97.6                        | 108.0 |
| ss_hot  |               |                             | 131.0 |
| ff_hot  | 83.1          | 79.3                        | 90.4 |

The middle column was run before the other changes of this round (pass device, clamp), the last column with all of them.
