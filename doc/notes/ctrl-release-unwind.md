# amaldo_ctrl: slow unwind after a release

## 1. Failure

After a 5 to 0 mA release the array kept feeding 4 to 5 mA into VOUT for up to 2 us, while the overshoot clamp shunted it and the EA wound down. A 0 to 5 mA step 2 us after the release then sat 55 mV low for 0.4 us at ss_hot, and the last coarse steps down, about 1.7 us after the release, moved VOUT by 45 to 49 mV at tt and ff_hot.

## 2. Cause

At 5 mA the code dithers, so the first reversal has already disarmed coarse moves. After a release every decision is down, but the integrator needs sixteen of them to re-arm, walks the fine register down with borrows meanwhile, and only then takes coarse steps. With MPA cut off, the comparator says no more than "down", however large the error.

## 3. Fix

A new block, ldo_cutoff, flags MPA below about 6% of its set current, from one finger of MPA against a narrow copy of the replica finger. The controller samples the flag on the rising edge of CLK, as it does the comparator, and empties the code at the next falling edge, re-arming coarse moves. The threshold sits below the set current less the largest coarse step, so the overshoot of one coarse step at the end of a walk never trips it. The normal rules are unchanged.

After a 5 to 0 mA release the array current now falls to zero within 250 ns at every corner, and load_step's recovery_us is 0.70 to 1.18 us where it was missing at three corners (load_step with the code probed, 8 us release). The step 2 us after the release undershoots 94.4 mV at tt, 78.3 mV at ff_hot, 98.8 mV at ss_cold and 121.1 mV at ss_hot.

## 4. Open

At ss_hot VOUT still sags to 33.7 mV below VREF about 1 us after the release, because the EA has wound down while the old overshoot clamp held VOUT up, and it recovers at its slew rate. The array current is already zero then.
