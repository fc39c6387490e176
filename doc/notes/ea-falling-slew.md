# ldo_ea: falling slew

## 1. Failure

With a 5 uA tail, tb/ea.sp printed slew_v_per_us = 2.39 at ss_hot into 1.5 pF, below the 2.5 V/us target. The rising edge gave 2.92 V/us, so the falling edge set the figure.

## 2. Cause

When inn steps 150 mV above inp, the inp side of the pair turns off and the mirror node is pulled up only by the diode's own shrinking current. The load device therefore keeps sourcing up to 1.3 uA for some tens of nanoseconds, against the pull-down of the inn side, while the output crosses its working range.

## 3. Fix

The tail is W = 11 um (5.5 uA at 2 um per uA). tb/ea.sp prints 2.63 V/us at ss_hot and at least 2.9 V/us at the other corners.

## 4. Remaining caveat

The bench feeds nbias from an exact 1 uA. A run outside the bench, with ldo_bias in place of that current, gave a reference 13 % low at ss_hot (the poly resistor's high corner) and a slew of 2.35 V/us into 1.5 pF. A C_B of at most 1.4 pF keeps 2.5 V/us at that corner.
