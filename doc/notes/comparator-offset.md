# Comparator offset above its target in the first cut

## 1. Symptom

The first working cut of ldo_comparator gave a spread of 5.9 mV in offset_mv over 20 mismatch samples at tt, against a target of 5 mV. Its preamp had an lvt input pair of W=16 L=1 and plain diode loads with a gain of about 2.7, and the StrongARM inputs were W=1 L=0.5.

## 2. Cause

Pair mismatch of single devices was measured at the operating current for each geometry. A W=1 L=0.5 nfet pair gives about 11 mV, which the low preamp gain divided by less than three, and the 16 um2 input pair added about 3.4 mV.

## 3. Fix

The changes below were made in turn and checked on the comparator bench at tt, with the same 20 samples where a spread is given. The table gives the spread of offset_mv and the peak kickback on X.

| Change | Offset spread (mV) | Kickback (mV) |
|---|---|---|
| First cut | 5.9 | 0.19 |
| Input pair W=20 L=1, StrongARM inputs W=2 L=1 | not run | 0.76 |
| Input pair W=14 L=1.4, StrongARM inputs W=1 L=1, gain 3.5 | 4.7 | 0.29 |
| Loads with cross-coupled feedback, gain 5.8 | 4.5 | 0.30 |
| Input pair W=16 L=1.8 (29 um2), larger loads, gain 5.3 | 3.8 | 0.27 |

Large StrongARM inputs were not kept, because their gate charge kicks the preamp outputs on every clock edge and that kick reaches X through the input pair's overlap capacitance. The final cut gives 3.8 mV at tt and 3.9 mV at ss_cold. The preamp alone (input pair and loads) gives a spread of 3.1 mV over 30 samples of a DC operating point, so a further gain would need a larger input pair, which adds to the capacitance on X (now about 40 fF with the wire).
