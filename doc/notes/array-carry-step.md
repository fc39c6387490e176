# array-carry-step: a carry worth 2.4 fine steps

## 1. Failure

At slow devices, -40 C and 1.98 V, with 5.00 mA held for 10 us, the steady ripple was 14.93 mVpp against the ripple bound of 10 mVpp. The code dithered between 47 and 48, that is (2, 15) and (3, 0), so every edge carried or borrowed. The run was the dither bench of commit b3c1447 on the array of commit 326cf4a, with the core extracted (`signoff sim signoff/amaldo.toml dither --corner ss_cold --at vdd=1.98`), and CLK and EN from kit-device inverters, as a new user would try it. The same bench with CLK and EN from 50 ohm sources settled on 48 and 49 and gave 6.33 mVpp, so the code at which a dither settles is an accident of small details. The bench therefore also ramps the load from 5 to 3.5 mA over 10 us, which crossed codes 48 and 32 and gave 16.73 mVpp.

No row saw it. The sign-off slow corners run at 1.62 V, where the units are a third as large, the crossings ran the whole circuit only at ff, 85 C, 1.62 V, and the array bench printed fine_ratio with no row on a carry.

## 2. Cause

A carry replaces fifteen fine units with one coarse unit, so it moves the current by one fine step only if sixteen fine units equal a coarse unit. A ratio error e becomes 16e of a fine step. The fine unit was one finger of 0.74 um and the coarse unit four fingers of 2.8 um, and sixteen fine units carried 0.920 of a coarse unit at ss_cold and 1.98 V and 1.073 at ff_hot (array bench). The kit's pfet_01v8 scales its corner shift of the threshold by the width of the instance, so narrow and wide fingers part with process and temperature, and no fixed width of the fine unit can match at every corner.

The array bench now sweeps every code from (0, 0) to (16, 15). A first version of the sweep stopped at (15, 15) and missed the last carry; on the old array it gave every step of the code between -0.053 (ff_hot, 1.62 V, where a carry took current away) and 2.233 (ss_cold, 1.98 V) of the mean step.

## 3. Attempts

Each attempt was run on the array bench at the four corners at 1.62 and 1.98 V (`signoff sim signoff/amaldo.toml array --corner tt,ss_cold,ss_hot,ff_hot --at vdd=1.62,1.98`), and the later ones also on load_step and dither.

| Attempt | Coarse unit, fine unit | Result |
|---|---|---|
| 1 | nf=16 of 0.70 (W=11.2), one finger of 0.70 | fine_ratio 0.984 to 1.013, code steps 0.853 to 1.268 of the mean. A hand-run operating point at ss (hsa mode) gave an nf=16 device 1.2 to 1.8% more current than sixteen single fingers, because the corner shift is scaled by the total width |
| 2 | nf=16 of 0.74, one finger of 0.74 | code steps 0.861 to 1.250, coarse unit 1.53 mA at ff_hot and 1.98 V, coarse_on_part 0.584 at ss, 85 C, 1.98 V, a listed crossing miss at 0.591 |
| 3 | sixteen single-finger instances of 0.70, one finger of 0.70 | fine_ratio 1.0016 to 1.0031, code steps 0.996 to 1.003. load_step at tt took 257 s of CPU time against 175 s |
| 4 | one instance of 0.70 with mult and m at 16, one finger of 0.70 | the same array figures as attempt 3, load_step at tt in 177 s. dither at ss_cold and 1.98 V: 5.89 mVpp at 5 mA (codes 56 and 57) and 6.77 mVpp on the ramp, which crossed code 48. The run of every row (`signoff run signoff/amaldo.toml --only spec`) missed ring at ss_cold with 13.52 mVpp, against 9.92 mVpp before |
| 5 | as 4 at 0.72 (kept) | ring at ss_cold 9.48 mVpp; code steps 0.996 to 1.003 up to (15, 15), 0.996 to 1.004 with the last carry; coarse unit 0.40 mA at ss_hot and 1.62 V, 1.50 mA at ff_hot and 1.98 V |

The ring figure at ss_cold comes from the release that ends the 1 us burst at 11 us: the clamp hands VOUT back while X swings with a period of 30 to 40 ns (doc/notes/ap-hand-back-ring.md), and the 100 ns window before the next step sees its last cycles. It moves with small changes of the array current at the release, as load_step runs at ss_cold with the bench current set for 4.95, 5.00 and 5.05 mA show (ring in mVpp).

| Array | 4.95 mA | 5.00 mA | 5.05 mA |
|---|---|---|---|
| commit 326cf4a | 9.30 | 9.92 | 10.13 |
| attempt 4, 0.70 | 11.88 | 13.52 | 12.80 |
| attempt 5, 0.72 | 9.94 | 9.48 | 11.30 |

Attempt 4 cut the unit current at ss_cold and 1.62 V from 0.395 to 0.342 mA, and 0.72 brings it to 0.356 mA. The row is met at 5.00 mA as before, by a margin of the same order. The hand-back is the AP stage's and was not changed here.

## 4. Fix

Every coarse unit is one pfet_01v8 with the fine unit's finger, w=0.72 and l=0.18, and mult and m at 16, the kit's form for parallel copies. mult scales the shared mismatch draw, so the unit's spread is that of sixteen fingers. Each fine unit is one finger of 0.72. The coarse step rows, the ramp rows and the carry and borrow charge hold at every corner. The narrow fingers leak more at ff_hot, where the array's power-down leakage rose from 0.11 to 0.47 uA at 1.98 V.

With mismatch, ten samples at ss_cold (`signoff sim` of the array bench with a copy of the configuration, outside CI, that adds the two rows with ten samples) gave every step of the code between 0.589 and 1.381 of the mean at 1.62 V and between 0.645 and 1.327 at 1.98 V, so a carry in a mismatched array can be worth up to about 1.4 fine steps, from the spread of single narrow fingers.

In the run of every row on commit b3c1447 (`signoff run signoff/amaldo.toml --only spec`), ripple_dither is 6.08 mVpp and ripple_sweep 7.49 mVpp at ss_cold and 1.98 V, ripple_heavy 4.61 to 9.54 mVpp over the four corners, ring 3.43 to 9.48 mVpp and settle 7.95 to 23.2 mV. `make crossings` on the same commit met both dither rows at the four crossings at 1.98 V, with 9.95 mVpp on the ramp at ff with res and cap high, where each fine step alone swings VOUT by about 9 mVpp (doc/notes/crossings-misses.md). Copies of load_step and wake, and benches that step the load from a held code (0 to 2.5 mA, 2.5 to 5 mA and back, and 1 to 5 mA and back to 1 mA), with X, XR, EAO, VSET, N1 and the code written out, were run at the four corners without mismatch and read: every step settled without a sustained oscillation, and the only swings after 200 ns were the known return from the clamp and the walks of the code. The one sustained oscillation seen, in a mismatch sample, is the AP stage's (doc/notes/ap-light-load-limit-cycle.md).

Four project rows guard the repair. code_step_low and code_step_high hold every step of the whole code between 0.5 and 1.5 of the mean at every corner at 1.62 and 1.98 V. ripple_dither and ripple_sweep hold the dither bench to the ripple bound at ss_cold and 1.98 V. The ramp of the dither bench, 0.15 mA/us, asks for one fine step about every five clock cycles at 1.98 V. At 1.62 V that is one step (21 to 33 uA) every 1.5 to 2.2 cycles, enough to re-arm coarse moves, so the two rows stand at 1.98 V only; the ramp was not run at 1.62 V.
