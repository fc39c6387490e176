# ap-pass-size: MPA sized at the smallest dropout

## 1. Failure

At VIN = 1.62 V the pass device sees VSD = 0.22 V. MPA (100 fingers of 2 um, L = 0.25) was sized at 0.35 V, so after a 0 to 5 mA step at ss_cold and ss_hot X fell to 0.05 to 0.15 V, below the level where Ib stays saturated, and VOUT sat 35 mV low for 0.4 to 1 us until the code caught up.

## 2. Sizing

MPA must carry its set current (1.5 mA) plus the 5 mA step with X at 0.15 V, where Ib and MB still hold X. A dc sweep of one finger of 2 um at VSD = 0.22 V gave the currents below.

| Finger          | ss_cold, X = 0.15 V | ss_hot, X = 0.15 V | ss_cold, X = 0.2 V |
|-----------------|---------------------|--------------------|--------------------|
| L = 0.25        | 38.7 uA             | 47.0 uA            | 33.0 uA            |
| L = 0.18        |                     |                    | 50.6 uA            |

At L = 0.25, 170 fingers give 6.6 mA at ss_cold and 8.0 mA at ss_hot. MPR stays one finger, so N = 170, and RR was lengthened to 237.4 um so that MPR carries 8.8 uA (VR/RR plus the 3 uA sink) and MPA's set current stays near 1.5 mA. MSS was scaled with MPA to keep 1/950 of its W/L.

## 3. Attempts

A larger MPA raises the FVF crossover at ff_hot and 5 mA, and the first sizes rang after a step there. Each attempt was run on ap_wake at ff_hot (ring is the peak-to-peak of VOUT about its 12 ns running mean from 15 to 250 ns after the wake-up step) and on loop at ff_hot with 5 mA (fvf_margin with the code at 0).

| Attempt | MPA | Damping | Ring | fvf_margin |
|---------|-----|---------|------|------------|
| first circuit, detector at 35 ns | 200/0.25 | MDN 1:6, Cd 3 pF | 15.2 mV | 57.0 |
| 1 | 260/0.18 | MDN 1:6, Cd 3 pF | 146.5 mV | |
| 2 | 360/0.25 | MDN 1:6, Cd 3 pF | 40 mV peaks, read from the trace | |
| 3 | 260/0.25 | MDN 1:7.8, Cd 3 pF | 25.4 mV | 54.5 |
| 4 | 300/0.25 | MDN 1:9, Cd 3 pF | 35.7 mV | 51.4 |
| 5 | 340/0.25 | MDN 1:10, Cd 6 pF | 18.3 mV | 60.6 |
| 6 | 340/0.25 | MDN 1:10, Cd 8 pF | 12.5 mV | 63.6 |
| 7 | 340/0.25 | MDN 1:20, Cd 8 pF | 6.5 mV | 69.8 |

Attempt 6 was kept. Attempt 7 rings less but the 0 to 5 mA step from rest undershot 117 mV at tt on tb/ap.sp against 102 mV. The damping capacitor grew from 3 to 8 pF, in eight units of C_B's 22.5 um shape, which also removes the 39 um capacitor that the kit generator could not draw. L = 0.18 was dropped because its lower threshold at ff_hot raised X without load and the FVF rang far more.

## 4. Supply rejection

The damping capacitor loads X at 1 MHz, where 8 pF is about 20 kOhm, and so lowers the FVF's gain against supply ripple there. psr at ss_hot (5 mA, 1 MHz) moved from -10.1 dB in the first circuit to -5.5 dB. The table below gives the figure with fewer damping units, all else as kept.

| Damping | psr at ss_hot | Other result |
|---------|---------------|--------------|
| 8 pF (kept) | -5.5 dB | fvf_margin 49.0 to 58.4 degrees at ss_cold without load, 20 samples |
| 5 pF | -9.0 dB | |
| 4 pF | -10.5 dB | fvf_margin 36.0 to 49.6 degrees at ss_cold without load, 20 samples |
| 3 pF | -12.3 dB | |

The row psr is a stretch row and gates nothing, while fvf_margin is bound, so 8 pF was kept.
