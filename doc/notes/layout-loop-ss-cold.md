# layout-loop-ss-cold: no AP margin at ss_cold and 5 mA on the drawn core

## 1. Failure

The row core_loop_margin (loop bench, tb/core_loop.sp, on the extracted core) gave no value at ss_cold with 5 mA. The post script stopped on "loop gain below one at the lowest frequency" in the state with the array code at 0, where MPA carries the whole load. The other five cases passed.

The figures of that run are below, beside the same deck on the schematics (`signoff sim signoff/core.toml loop --schematic`).

| Corner | Load | Extracted (deg) | Schematic (deg) |
|---|---|---|---|
| tt | 0 | 67.7 | 72.0 |
| tt | 5 mA | 79.3 | 79.0 |
| ss_cold | 0 | 73.2 | 74.9 |
| ss_cold | 5 mA | no value | 77.3 |
| ff_hot | 0 | 77.7 | 71.6 |
| ff_hot | 5 mA | 78.4 | 73.2 |

## 2. Cause

At ss_cold, 1.62 V and 5 mA with the code at 0, MPA is at its limit in both netlists: X sits at 20 mV. The schematic still just holds VOUT (1396.8 mV), but the extracted core, whose MPA is 100 single-finger devices rather than one device of nf = 100, drives slightly less and falls out of regulation (1395.8 mV), so the loop gain at 1 kHz is 0.65. The state with MPA at its set current (code 151) has a loop gain of 106 at 1 kHz there.

## 3. Fix

None in the layout. MPA must carry 5 mA at a VSD of 0.22 V at ss_cold with the array at 0, which is a change to ldo_ap.

ldo_ap now has 170 fingers in MPA, and the core configuration runs the whole-circuit loop bench (tb/loop.sp) on the redrawn core. At ss_cold with 5 mA and the code at 0, X sits at 0.22 V and VOUT at 1398.0 mV, and every case gives a value.

The table below gives phase_margin_deg and fvf_margin_deg at each corner and load for the stage of the second repair round (cascode MBC, Cd of ten units on VIN), on the extracted core and on the schematics with their estimated wire loads (`signoff sim ... loop --schematic`). The rows core_loop_margin and core_fvf_margin hold both figures to at least 45 degrees.

| Corner | Load | AP extracted (deg) | AP schematic (deg) | FVF extracted (deg) | FVF schematic (deg) |
|---|---|---|---|---|---|
| tt | 0 | 62.7 | 62.3 | 63.2 | 61.9 |
| tt | 5 mA | 76.4 | 77.3 | 72.4 | 72.9 |
| ss_cold | 0 | 72.7 | 72.4 | 55.8 | 55.2 |
| ss_cold | 5 mA | 73.7 | 74.8 | 81.2 | 80.8 |
| ff_hot | 0 | 78.9 | 79.4 | 70.7 | 73.7 |
| ff_hot | 5 mA | 75.0 | 75.6 | 63.7 | 64.6 |

These runs used a copy of tb/loop.sp in build/ with the cutoff input of ldo_array tied to VSS, because the bench did not yet connect the port that the array gained in the ring repair. tb/loop.sp now connects it (held at VSS through 1 kohm), so the copy is no longer needed.
