# Fine unit width

## 1. Symptom

With the fine switch at exactly one sixteenth of the coarse width (W=0.70), sixteen fine units gave only 96% of a coarse step at tt and 92% at ss_hot, both at 1.62 V. The integrator assumes that sixteen fine steps equal one coarse step.

## 2. Cause

The fine unit is a single narrow finger, and in the kit's models a narrow device carries less current per um than a wide one. The coarse unit, although drawn as four fingers, behaves in the models much like one wide device, so the loss does not scale with the unit. Note also that signoff runs ngspice with `ngbehavior=hsa`, under which the four-finger coarse unit carries about 5% less than in the default mode, so unit sizes must be taken from signoff runs or from direct runs with the same setting.

## 3. Fix

The fine unit is W=0.74 rather than 11.2/16 = 0.70, which puts sixteen fine units within 2% of one coarse unit at tt. The array bench prints fine_ratio, sixteen fine units over the mean coarse step, at each corner and supply. The ratio follows the corner as the table below shows, because the narrow-width loss depends on the process corner and temperature.

| Corner, W=0.74 fine unit | fine_ratio at 1.62 V | fine_ratio at 1.98 V |
|---|---|---|
| tt | 1.019 | 1.009 |
| ss_cold | 0.936 | 0.920 |
| ss_hot | 0.983 | 0.976 |
| ff_hot | 1.073 | 1.073 |

## 4. Replaced

The ratio in the table above let a carry move 2.4 fine steps at ss_cold and 1.98 V and take current away at ff_hot. The coarse unit is now sixteen fingers of the fine unit, and the fine unit one finger of 0.72, so sixteen fine units are within 0.35% of a coarse unit at every corner (doc/notes/array-carry-step.md).
