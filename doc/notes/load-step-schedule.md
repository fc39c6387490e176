# load_step: first step before start-up had settled

## 1. Failure

The first load_step bench stepped the load at 3 us, 2.9 us after EN. At ss_cold it printed 275.3 mV of undershoot and 73.5 mVpp of ripple at no load, while the other corners gave 116 to 179 mV and below 1.2 mVpp.

## 2. Cause

At ss_cold the replica was still settling when the controller started deciding, so the code moved up and back during start-up and VOUT carried 50 to 70 mV bumps until about 2.6 us. The no-load window (2 to 3 us) and the step met that state, not a settled regulator.

## 3. Fix

The bench steps at 4 us and takes the no-load level over 3 to 4 us. ldo_replica then got its own fix (see the note on replica start-up), after which ss_cold settles in 0.83 us at 1 mA.
