# ap-light-load: FVF loop gain at ff_hot without load

## 1. Failure

tb/loop.sp printed no figure at ff_hot with iload=0, because the FVF loop gain was -21 dB at every frequency. With only Ib flowing, MPA needs a VSG of 0.69 V at 1.98 V, so X sat at 1.288 V, 113 mV below VOUT. M2 had a VSD of 71 mV against a saturation voltage of 138 mV. The overshoot clamp then held VOUT with 32.6 uA through M10 and took over regulation. With M10 removed, X rose to 1.334 V and the loop gain was still -19 dB.

## 2. Current needed

A bench load on VOUT at ff_hot (tb/loop.sp with a small iload) shows how much extra pass current restores the loop. The table below gives X and the FVF figure for each load.

| Extra load (uA) | X (V) | fvf_margin_deg |
|-----------------|-------|----------------|
| 50              | 1.266 | 85.1           |
| 100             | 1.231 | 75.9           |
| 200             | 1.187 | 66.9           |
| 400             | 1.133 | 58.5           |

At 50 uA the clamp is already off, but the low-frequency loop gain is only 13 dB with M2 still at the edge of triode. At 150 uA it is 28 dB.

About 100 uA is needed at ff_hot, and none at the other corners, where X sits 0.4 V or more below VOUT without load.

## 3. Attempts

The bleed is an NMOS (MBL) from VOUT to VSS whose gate follows X through an NMOS source follower (MFX) with a 0.5 uA sink. The follower's VGS, raised by body effect, holds MBL off wherever X is at its usual level. Every attempt was judged at ff_hot and tt without load (operating point of ldo_core with array and comparator, then tb/loop.sp).

| Attempt | MFX W/L | MBL W/L | MBL at ff_hot | X at ff_hot | Result |
|---------|---------|---------|---------------|-------------|--------|
| 1 | 1/1 | 2/1 | 2 uA | 1.287 V | no effect, clamp still at 31 uA |
| 2 | 2/0.5 | 20/0.5 | 37 uA | 1.279 V | clamp still at 4 uA, M2 in triode |
| 3 | 4/0.5 | 20/0.15 | 137 uA | 1.218 V | M2 VSD 136 mV against 122 mV, clamp off |

Attempt 3 was kept. MBL carries 0.1 uA at tt and ss_hot and nothing measurable at ss_cold. tb/loop.sp at ff_hot without load then gives a loop gain of 30 dB, loop_margin 72.2 degrees and fvf_margin 64.3 degrees. At tt the bleed costs the 0.5 uA of its follower (tb/ap.sp gives 40.4 uA for ldo_ap with the boost change), and it draws 140 uA only at ff_hot without load. On a release it also helps the clamp, because X rises toward VIN. In power-down X is at VIN and MBL conducts, but VOUT is pulled to VSS, so power_down is unchanged at 1.22 uA (ff_hot) and VOUT sits at 0.01 mV instead of 1 mV.

## 4. Damping at light load

With the bleed in place the tightest FVF figure was 47.2 degrees at ss_cold without load. The light-load resistor of the X damping network was swept, and 20 kOhm was kept. The table below gives fvf_margin_deg without load for each value.

| Resistor | tt   | ss_cold | ss_hot |
|----------|------|---------|--------|
| 10 kOhm  | 46.3 | 38.3    | 40.7   |
| 15 kOhm  | 54.6 | 47.2    | 50.0   |
| 20 kOhm  | 60.0 | 51.0    | 55.9   |
| 25 kOhm  | 63.1 | 52.2    | 59.3   |

At 25 kOhm the figure at ff_hot with 5 mA fell to 48.3 degrees, so the gain at the other corners was not worth it.
