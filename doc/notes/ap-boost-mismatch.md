# ap-boost-mismatch: FVF margin at ff_hot and 5 mA under mismatch

## 1. Failure

With the detector currents of the droop boost doubled, tb/loop.sp at ff_hot with iload=0.005 still gave 49.5 degrees of fvf_margin at the nominal corner. Over five mismatch samples (`--samples 5`) it spread from 36.4 to 52.9 degrees. The worst sample was the state with the code at 0 and MPA carrying all 5 mA, where the FVF crosses near 50 MHz and the phase falls fast above it. The first-pass design gave 41.6 degrees on the same sample.

## 2. Cause

VOUT reaches MB through the detector capacitors, so the boost is a second path from VOUT to X at high frequency, in parallel with M2. Its gain follows the rest current of MB, which depends on the matching of the minimum-size diode MD with MB and the rest-level stack. In the worst sample MB rested at 6.4 uA against 4.4 uA nominal, and the crossover moved from 51 MHz to 65 MHz. With the detector capacitors removed, the same sample gave 54.2 degrees.

## 3. Attempts

Each attempt was judged on the worst sample (seed 4) and on the nominal corners.

| Change | ff_hot, 5 mA, seed 4 | ff_hot, 5 mA | ss_cold, no load | undershoot ss_hot (tb/ap.sp) |
|--------|----------------------|--------------|------------------|------------------------------|
| none | 36.4 | 48.8 | 51.0 | 111.9 mV |
| MB rest halved (MDR W=8.4) | 47.4 | 54.7 | 48.6 | 119.5 mV |
| MDN 1:6 | 43.5 | 51.7 | 49.5 | 112.5 mV |
| MDN 1:8 | 45.1 | 49.9 | 48.0 | |

MDN at 1:6 was kept, which gives the damping resistor about 4.5 kOhm at 1.5 mA and 2 kOhm at 5 mA at tt. Over five samples fvf_margin then spans 43.5 to 54.1 degrees at ff_hot with 5 mA and 47.9 to 52.6 degrees at ss_cold without load. The nominal figures are all 49.5 degrees or more. The sign-off rows are taken at the nominal corners, and the spread under mismatch is recorded here, not met by every sample.

## 4. Later values

With MPA at 170 fingers, MDN at 1:10 and 8 pF of damping, the FVF margin at ff_hot with 5 mA fell to 40.4 degrees in the worst of 20 mismatch samples with MDR at 4.2 um. MDR at 8.4 um, the "MB rest halved" row above, was then kept, at a cost of 6 mV of undershoot at ss_hot on tb/ap.sp. tb/loop.sp over 20 samples then gave the ranges below (schematic, the boost state apart, which the note on the engaged boost covers).

| Corner, load | fvf_margin_deg | phase_margin_deg |
|--------------|----------------|------------------|
| ff_hot, 5 mA | 51.6 to 72.4   | 66.2 to 82.5     |
| ff_hot, 0 mA | 68.7 to 81.3   | 71.2 to 80.1     |
| ss_cold, 0 mA | 49.0 to 58.4  | 64.8 to 74.6     |

ss_cold with 5 mA was run over 20 samples with MDR at 4.2 um only, and gave 77.2 to 86.1 degrees of FVF margin and 69.0 to 77.7 degrees of AP margin.

## 5. Extracted core

With the core extracted (the CI run of commit ab13fec, then `signoff sim signoff/amaldo.toml loop --corner ff_hot --at iload=0.005 --samples 20`, 2026-12-22), one of 20 samples gave 44.56 degrees of FVF margin at ff_hot and 5 mA, in the state with the code at 0. Its N1 rested at 0.526 V against 0.446 to 0.514 V in the others, and the boost state of that sample needed 65.7 uA to hold X against 1.0 to 10.7 uA. The same 20 samples on the schematic (`--schematic`) gave 51.6 to 72.1 degrees; there too the worst sample had the highest N1 (0.531 V). The draws of the two runs differ, as the extracted netlist names its devices in another order.

| Change | ff_hot, 5 mA, 20 samples, core extracted | N1 at rest over the samples | other figures (load_step, core extracted) |
|--------|------------------------------------------|-----------------------------|-------------------------------------------|
| none (MDR 5.6 um, 13 times MD; MBP 4/0.5 at 0.5 uA) | 44.6 to 69.3 deg | 0.446 to 0.526 V | undershoot 141.5 mV at ss_hot (CI run of ab13fec) |
| MDR 8.4 um, 20 times MD (commit fa7df8a) | 59.4 to 70.3 deg | 0.440 to 0.492 V | undershoot 144.9 mV at ss_hot; with the PB change below, ripple at 5 mA 10.14 mVpp at ff_hot |
| MDR 5.6 um again, MBP 16/0.5 at 2 uA from the re-arm repair (doc/notes/ap-blink-rearm.md), kept (commit bcb20c1) | 59.6 to 71.3 deg | | ripple at 5 mA 9.88 mVpp and undershoot 127.6 mV at ff_hot |

The wider diode lowers the rest level of N1, so MB rests lower in every sample, but the FVF then loses some of the boost path's gain at rest and the ripple at ff_hot and 5 mA went past its bound. The larger MBP, which the re-arm repair needed anyway, makes MP's current follow PB's with less spread, and mends the worst sample without moving N1's nominal rest. The figures of the kept design at every corner are those of the CI run named in the README.
