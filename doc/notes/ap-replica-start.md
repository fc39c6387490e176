# ap-replica-start: replica not settled when the integrator starts

## 1. Failure

In load_step at ss_cold without load, the code moved up and back during start-up and VOUT showed bumps of 50 to 100 mV between 1.3 and 2.8 us. startup gave 1.70 us at ss_cold. The integrator starts deciding about 1.2 us after EN, and at that time XR was still above X, so the comparator reported MPA above its set current.

## 2. Cause

XR starts at VIN and must fall to 0.37 V at ss_cold. While VR is low, VSETR holds M2R off, so only the replica sink Ibr pulls XR down. Ibr was Ib/100 (0.3 uA) and XR carries the 1 pF capacitor of its damping network, so XR fell at about 0.2 V/us. At 3 us it was still at 0.56 V, and VR began to rise only after 2.5 us. EAOR meanwhile ran up to VIN. The slew of the EA onto C_B was not the limit at ss_cold.

## 3. Attempts

The replica sink was raised first, then C_B of the replica was cut to the smallest value with a safe margin. C_B of the main loop was also tried.

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | Ibr 3 uA, M2R W=4.2 L=0.3, RR 115.5 um so that MPR still carries 15 uA | startup ss_cold 0.81 us, XR settled 0.8 us after EN, no code movement; replica_margin 78 to 80 degrees; VSETR 0.28 V against VSET 0.38 V at ss_cold |
| 2 | M2R W=2.1 L=0.15, the length of M2 | VSETR within 35 mV of VSET at tt and ss_cold; replica_margin 79 to 80 degrees |
| 3 | C_B of the replica 2 pF | replica_margin 69.7 to 72.2 degrees |
| 3a | C_B of the replica 1 pF | replica_margin 55.0 to 59.3 degrees |
| 3b | C_B of the replica 0.5 pF | replica_margin 42.1 to 46.3 degrees |
| 4 | main C_B 3 pF | loop_margin 63 to 77 degrees, but fvf_margin without load 41.7 degrees at ss_cold and 44.6 degrees at ss_hot |
| 4a | main C_B 2 pF | loop_margin 43.1 degrees at ss_cold without load |

Ibr does not set the set current. MPR carries VR/RR + Ibr, RR is sized for the sum, and the set current stays N times the MPR current. Ibr now differs from Ib/N, so the replica sink no longer scales with the main one. The replica C_B is 1 pF (attempt 3a) and the main C_B stays at 4 pF. Below the AP crossover the pair (X, VOUT) also carries the AP loop, and a smaller main C_B moves that crossover onto the light-load FVF crossover near 5 MHz.

## 4. Checks

The replica FVF has no bench of its own. The two-port method of tb/replica_loop.sp, applied to the pair (XR, VR) in a run outside the sign-off, gave 64.5 to 80.5 degrees for it with the final sizes. The table below gives the final figures (startup at 1 mA, replica_loop).

| Corner  | settle_us | replica_margin (deg) |
|---------|-----------|----------------------|
| tt      | 0.748     | 56.95                |
| ss_cold | 0.827     | 58.67                |
| ss_hot  | 1.016     | 59.30                |
| ff_hot  | 0.660     | 55.05                |

With five mismatch samples, replica_margin spans 54.7 to 55.7 degrees at ff_hot. load_step shows no code movement before the first step at any corner, and its light-load ripple is 0.05 to 0.34 mVpp.

## 5. Later values

With MPA at 170 fingers RR is 237.4 um, so MPR carries 8.1 to 10.1 uA over the corners. tb/replica_loop.sp now takes its bias from ldo_bias, and gives replica_margin of 54.7 degrees at tt, 57.7 at ss_cold, 57.7 at ss_hot and 51.7 at ff_hot.
