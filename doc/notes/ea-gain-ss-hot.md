# ldo_ea: gain at ss_hot

## 1. Failure

With a pfet_01v8_lvt mirror of W = 12 um and L = 3 um, tb/ea.sp printed gain_db = 39.7 at ss_hot (1.62 V, 85 C), below the 40 dB target. The same deck run by ngspice without the HSPICE compatibility mode had shown 41.3 dB, so the sign-off tool's settings must be used for every sizing run.

## 2. Cause

At 1.62 V and with the output at its 1.2 V working level, the load device of the mirror has only 0.42 V across it. At W/L = 4 its saturation voltage was about 0.2 V, so it sat near the edge of saturation and its output conductance (about 250 nS) set the gain.

## 3. Fix

The mirror is now W = 24 um and L = 4 um (W/L = 6, saturation voltage about 0.13 V). tb/ea.sp prints 42.2 dB at ss_hot and at least 42.2 dB at the other three corners. The larger mirror lowers the mirror pole, so the amplifier's own phase margin in unity feedback falls from about 77 to 70 degrees in an open-loop check with 1.5 pF.
