# ldo_bias: NaN from the tail device

## 1. Failure

The first cut of ldo_bias had a tail device of nfet_01v8 W = 0.42 um, L = 20 um with its gate on vref. Its operating point failed at ss_cold in power-down, with NaN on every node.

## 2. Cause

That model bin returns NaN at ss for VDS near zero. A lone device with VGS = 1.4 V failed at VDS = 0, 1 uV and 10 mV at ss_cold, and also at VDS = 0.55 V at ss_hot, while W = 0.5 um ran at every corner. In power-down the tail switch opens and the tail's drain falls to 0 V, which is where the model fails.

## 3. Fix

The tail is W = 0.5 um, L = 20 um. tb/bias.sp runs at tt, ss_cold, ss_hot and ff_hot.
