# ap-clamp: overshoot clamp without a linear shunt loop

## 1. Failure

The first clamp compared MCS (a 0.42 um copy of M2 on VSET) with a 3.5 uA sink at a high-impedance node NS that drove M10. With VOUT this made a second integrator in a shunt loop beside the FVF, and the whole circuit rang or burst at 45 MHz while NS passed through its linear range, for example when a load step came 0.3 us after a release. MCS also had about 29 mV of threshold sigma, so at ff_hot 3 of 20 mismatch samples held M10 on at rest and drew 199 to 240 uA.

## 2. Design

M10 sinks from VOUT with its gate NS driven two ways. C1 (0.5 pF) couples every fast rise of VOUT onto NS, and MCS (W = 4, L = 0.18) adds its current above the 16 uA of MCR. NS therefore carries a proportional path through C1 and an integrating path through MCS, and the clamp loop has a single pole at VOUT with a zero at gm(MCS)/C1. At rest MCS carries 4 to 7 uA, 2.3 to 3.8 times below MCR, NS is held about 0.1 V below MG0's level by the follower MKC, and M10 carries about 1 uA. L = 0.18 was chosen for MCS because at L = 0.15 its DIBL doubled its rest current between a drain at 0.6 V and one at 0 V, while at L = 0.18 its rest current still tracks M2 within 1.5 times over the corners.

While the clamp holds, VOUT sits above VREF by the clamp's offset, and the EA pulls EAO down at its full slew until VSET has fallen by that offset. When the excess current stops, VOUT drops by the same amount. MW1 copies M10's current at 1/48, capped at 4 uA by MWL, and returns it into EAO. On ap_wake at tt VSET then wound down by 59 mV during a 0.3 us hold and by 91 mV during a 1.9 us hold, against 147 mV without it.

## 3. Attempts

Each attempt was judged on tb/ap.sp (4.5 mA forced in for 0.5 us) and on ap_wake at tt (a step 0.3 us after a release).

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | C1 from VOUT onto M10's gate alone, 1.5 MOhm to a replica bias, gate held at the bias until READY | 420 mV above the rest level with 4.5 mA; during a 0.3 us hold the EA wound EAO down by 0.48 V, and the step 0.3 us after the release undershot 182.6 mV |
| 2 | M10 driven from X through a PMOS catch on a copy of M2's VSG | the catch level followed VOUT, so its drive was bounded by one VSG; VOUT rose to 2.05 V |
| 3 | MCS against MCR into a diode, M10 a 1:120 mirror | stable, but VOUT held 240 to 340 mV high |
| 4 | MCS into NS with C1 (this design), threshold 8 uA | held 112 mV high at tt, 3 mV of rest current at tt, but load_step at tt undershot 174.6 mV on the step after a release, with VSET wound 147 mV down |
| 5 | attempt 4 with the threshold at 16 uA and the EA hold-off | kept |

The table below gives the kept clamp on tb/ap.sp (schematic). Rise is the peak above the level before the forced current, hold the level at the end of it, and settle the largest deviation from 1 us after the forced current began until 2 us after it ended.

| Corner  | clamp_rise_mv | clamp_hold_mv | clamp_settle_mv |
|---------|---------------|---------------|-----------------|
| tt      | 335.5 | 117.2 | 14.9 |
| ss_cold | 296.5 | 93.5 | 7.8 |
| ss_hot  | 387.5 | 137.1 | 21.7 |
| ff_hot  | 305.9 | 104.3 | 8.3 |

## 4. Rest under mismatch

tb/ap_rest.sp holds ldo_core with ldo_bias, ldo_comparator, ldo_array at code 0 and the bench load at 0 mA, and takes the average of M10's current and of the supply current over the last 0.5 us of a 1.5 us transient. Over 20 samples at tt and at ff_hot, the clamp carried 0.28 to 0.93 uA at tt and 0.77 to 2.31 uA at ff_hot, and the analog section drew 79.3 to 95.6 uA at tt and 243.5 to 262.8 uA at ff_hot. No sample tripped the clamp. M10's rest current rises about threefold from tt to ff_hot, because M10 holds 1.4 V of drain while MG0, its copy, holds only its own VGS.

## 5. Release with the array removed early

tb/ap_release.sp runs ldo_core with ldo_bias and ldo_comparator at 5 mA, with a bench current in place of the array's 3.5 mA. After each release that current fades to 0 within 300 ns, and after each step it returns over 1.5 us, so MPA carries the whole step at first. The table below gives the undershoot against the level before the release for a step 0.3 us and 2 us after a release, and the largest deviation from that level from 1 us after a release until the next step (schematic).

| Corner  | release_step_mv | late_step_mv | release_settle_mv |
|---------|-----------------|--------------|-------------------|
| tt      | 63.8            | 104.3        | 0.8               |
| ss_cold | 100.3           | 103.2        | 7.1               |
| ss_hot  | 53.4            | 127.4        | 3.9               |
| ff_hot  | 57.1            | 86.0         | 0.6               |
