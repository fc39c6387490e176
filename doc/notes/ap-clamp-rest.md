# ap-clamp-rest: overshoot clamp tripped in regulation

## 1. Failure

The clamp detector MCS was first one 1 um finger taken from M2, against a sink of twice its nominal current. Its drain sits near VSS while the drain of M2 follows X, so DIBL made MCS carry up to twice the current of an M2 finger. At tt without load the detector won, NS rose and M10 drew 2.9 mA from VOUT, which the operating point of ldo_ap alone showed.

## 2. Fix

MCS is now a single W = 0.42 um, L = 0.15 device on VSET, so it tracks M2 over the corners, and its sink is 3.5 uA against about 2 uA of detector current in regulation. The detector current is taken from Ib, which was cut to match. The clamp now holds VOUT about 95 mV above regulation with 4 mA forced in at tt (tb/ap.sp, clamp_hold_mv), with a first peak of about 320 mV while NS slews.

## 3. Later change

This clamp was replaced by a detector on VSET with a coupling capacitor onto M10's gate (see the note on the overshoot clamp), because its high-impedance NS made a second integrator beside the FVF.
