# ap-undershoot: first-step droop at the slow corners

## 1. Failure

With the first load step at 3 us, load_step gave 275.3 mV of undershoot at ss_cold and 73.5 mVpp of light-load ripple. The same bench with the step moved to 4 us gave 129.1 mV and 3.4 mVpp, and 148.1 mV at ss_hot. The 275 mV case was therefore not a limit of MPA. At 3 us the replica had not settled at ss_cold, the integrator had moved the code up and back during start-up, and the step met a disturbed state (see the note on replica start-up). At 4 us the margin left at ss_hot was 2 mV.

## 2. Cause

On the 4 us step at ss_hot, VOUT starts to fall 2.5 ns after the ramp begins, but MB reaches 100 uA only about 5.5 ns later, when VOUT is already 120 mV down. The droop is set by how fast the detector charges N1, not by the size of MPA. With X at its floor, MPA W=200 L=0.25 still gives 4.8 mA at VSD 0.22 V and 7.0 mA at VSD 0.37 V at ss_hot, which covers the droop.

## 3. Attempts

Each attempt is listed below with the bench and corner that judged it.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | MPA W=300 in 100 fingers of 3 um (MPR 3 um, MSS scaled) | load_step ss_hot 148.0 mV, ss_cold 129.1 mV, tb/ap.sp ss_hot 138.7 mV against 138.4 mV, no gain |
| 2 | detector currents doubled (MP 2.4 uA, MN1 4.8 uA, MK 9.6 um) | tb/ap.sp ss_hot 112.7 mV, tt 98.0 mV, ldo_ap at 40.4 uA at tt |
| 2a | detector currents tripled | tb/ap.sp ss_hot 110.9 mV, ldo_ap at 42.9 uA at tt |
| 2b | MB rest current doubled (MDR W=2.1) | tb/ap.sp ss_hot 130.4 mV |
| 2c | MB at 1:60 of MD | tb/ap.sp ss_hot 133.0 mV |
| 3 | attempt 1 repeated on the design of attempt 2 | load_step ss_hot 130.8 mV (worse), ss_cold 111.5 mV, fvf_margin at ss_cold without load 44.2 degrees |

Attempt 2 was kept and MPA stays at W=200 in 100 fingers of 2 um. A wider MPA adds gate capacitance that the boost must discharge, and it raises X without load at ff_hot (see the note on the light-load bleed).

## 4. Result

The whole circuit with the final ldo_ap, ldo_replica and ldo_core gives the figures below (load_step, schematic).

| Corner  | undershoot_mv | undershoot_first_mv | undershoot_release_mv |
|---------|---------------|---------------------|-----------------------|
| tt      | 117.4         | 95.5                | 117.4                 |
| ss_cold | 117.6         | 110.6               | 117.6                 |
| ss_hot  | 121.2         | 121.2               | 118.7                 |
| ff_hot  | 88.6          | 78.9                | 88.6                  |

After the step, with the code still at 0, VOUT sits 30 to 35 mV low at ss_cold and ss_hot for about 350 ns because X is at its floor. That level is well above the first dip, so the undershoot figure does not depend on it.

## 5. Later change

MPA now has 170 fingers of 2 um, for the smallest dropout (see the note on the pass device), and the detector gates settle through about 35 ns (see the note on arming after the soft start). The detector currents of attempt 2 are unchanged.
