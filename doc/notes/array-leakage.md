# Switch leakage at minimum length

## 1. Symptom

An off pfet_01v8 of W=10 L=0.15 leaks 0.44 uA at ff_hot with 1.98 V from source to drain, which is the state of every switch in power-down, when VOUT is pulled to VSS. Sixteen coarse units of about 10 um at L=0.15 would leak about 7 uA, above the 5 uA power-down limit of the whole macro. This was seen in a single-device operating point at ff_hot before the array was built.

## 2. Cause

At L=0.15 the threshold of pfet_01v8 rolls off with drain bias in the ff models at 85 C. At L=0.18 the same device leaks 1.5 nA, while its on-current at ss_hot, 1.62 V and VSD 0.22 V falls by only 17%.

## 3. Fix

All switches in ldo_array are L=0.18, and the coarse unit was widened to W=11.2 to keep 0.41 mA at ss_hot. The driver pull-ups are L=0.18 as well. The array bench reports leak_ua with every unit off and VOUT at VSS, and it gives 0.11 uA at ff_hot, 1.98 V. The same roll-off applies to any pfet_01v8 at L=0.15 that is off with the full supply across it in power-down.
