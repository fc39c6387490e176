# amaldo_ctrl and ldo_array: the walk at low supply and the return after a burst

## 1. Failure

Two load_step figures failed with the core extracted. The steady ripple at 5 mA (ripple_heavy, taken over the microsecond before the release at 8 us) was 10.49 mVpp at ss_cold and 10.58 mVpp at ss_hot, and 9.55 mVpp at ff_hot. The ring figure was 24.5 mVpp at ss_hot, from the release at 11 us that ends a 1 us burst, against 4.8 mVpp at tt, 6.5 at ss_cold and 7.4 at ff_hot. The release 2 us after the wake-up step gave 13.2 mVpp at ss_hot in wake.

## 2. Cause

At 1.62 V a coarse unit carries 0.39 to 0.51 mA (array bench), so the walk after a 0 to 5 mA step takes nine or ten units. At 300 ns a unit its last step up came near 6.75 us, one unit past the target, and the take-back followed at 7.05 us. The take-back ramps a unit off while MPA runs below its set current, where the FVF output is soft, so VOUT dipped 6 to 10 mV and rose 4 mV past its level as the EA caught up, about 350 ns in all. The ripple window from 7 to 8 us took the whole of that swing, and the fine walk that followed.

After the release at 11 us the code held about three units (1.2 mA at ss_hot). The flag rose 34 to 38 ns after the load edge, and the ramped clear then took another 40 to 70 ns, while the clamp held VOUT near 1.58 V. VOUT came down from there only as the array current ramped off. On its way down, MPA starts to conduct again while the clamp still sinks current, and X swings between 0.72 and 1.25 V with a period of 30 to 40 ns until VOUT is within about 10 mV of VREF, near 11.3 us. The ring window from 11.2 to 11.3 us sees that oscillation. Once the array is off it is a property of the AP stage alone, since no switch of the array is on and neither the flag nor the controller reaches the core.

## 3. Attempts

Every run below is load_step with the core extracted from build/layout/ldo_core.gds, with the code, X, EAO, NS, N1 and VSET probed in a copy of the run deck, or `signoff sim` where marked. Ripple is ripple_heavy and ring the 11 us edge of the ring figure, both in mVpp.

| Attempt | What changed | Result |
|---|---|---|
| 1 | One blanked decision, instead of two, after the fourth and later steps up of a walk | ripple 2.87 at ss_cold and 3.77 at ss_hot, 9.55 at ff_hot and 4.83 at tt unchanged (no walk there reaches a fourth step). Not kept: between 1.8 and 1.98 V at ss_hot the units are 0.80 to 1.20 mA and 68 to 59% of a step is seen (array bench), so near 1.9 V a unit of about 1 mA could overshoot by two units at loads near 5 mA and leave MPA at the cut-off threshold |
| 2 | The same from the fifth step up | ripple 3.22 at ss_cold and 9.74 at ss_hot, where the take-back came at 6.75 us and its dip reached its bottom at 7.00 us |
| 3 | Attempt 2, and a walk up from an empty coarse register starts at the second equal decision instead of the third | ripple 2.86 at ss_cold and 4.23 at ss_hot (`signoff sim`). Kept |
| 4 | Boost of the pull-up bias on cut-off raised from four to twenty times the normal diode current (XMgc W from 2 to 10 um, its junction areas left at the old width), with attempt 1 | ring 17.4 at ss_hot, and 7.1 at the 8 us release, which was 11.2 |
| 5 | The flag enables the fast drivers, so the clear takes under 1 ns; boost removed | ring 15.8 at ss_hot with attempt 1, 18.4 with attempt 3 (`signoff sim`), wake ring 9.45 at ss_hot. The undershoot of the step 0.3 us after the release rose from 126.0 to 129.3 mV at ss_cold, and from 138.6 to 150.1 mV at ff_hot and 1.62 V, a crossing outside CI (149.0 mV with the old controller, so from the clear alone). Not kept |
| 6 | Attempt 4 with its junction areas corrected, with attempt 3 | ring 15.1 at ss_hot, wake ring 7.9 at ss_hot, undershoot after the release 126.3 mV at ss_cold (`signoff sim`) and 146.8 mV at ff_hot and 1.62 V (probed copy with the junction areas of attempt 4). Kept |

The walk timing of attempt 3 at ss_hot is: first step up 250 ns after the load step, four steps at 300 ns, the rest at 200 ns, take-back 2.65 us after the step, where it came 3.05 us after it before. ss_cold walks the same way. The rules and the bound on the deep steps are in section 2 of the note on the integrator rules, and the clear in section 5 of the note on the coarse switch edges.

## 4. Fix

The controller blanks one decision, not two, after the fifth and every later coarse step up of a walk, and it starts a walk from an empty coarse register after two equal decisions. One register, walk, holds the old armed and coarse_last flags and counts the coarse moves in a row, so the controller has 46 flip-flops. The array bench reports the share of a step up done 150 ns after the code edge (coarse_on_part), which the bound on the deep steps needs, and a row holds it at 0.6 or more at 1.8 V. In the array, the cut-off flag now adds twenty times the normal diode current to the bias of the ramp pull-ups rather than four times, so a clear still ramps but takes 15 to 26 ns instead of 40 to 72 ns.

## 5. Results

The table below gives the kept design at each corner with the core extracted (`signoff sim`), with the figures before the change in parentheses where they were run.

| Corner | load_step ripple_heavy, mVpp | load_step ring, mVpp | load_step settle, mV | load_step undershoot, mV | wake ring, mVpp | wake settle, mV | startup, us |
|---|---|---|---|---|---|---|---|
| tt | 4.88 | 3.78 (4.8) | 16.7 | 127.8 | 3.65 | 16.7 | 0.81 |
| ss_cold | 2.86 (10.49) | 4.22 (6.53) | 9.3 (8.2) | 127.5 (127.5) | 3.52 | 4.2 | 1.23 |
| ss_hot | 4.22 (10.58) | 15.13 (24.52) | 11.7 (10.0) | 153.6 (153.6) | 7.88 (13.2, probed copy) | 5.1 | 1.11 |
| ff_hot | 9.55 (9.55) | 5.80 (7.37) | 20.3 (21.4) | 113.4 (113.4) | 5.26 | 20.3 | 0.56 |

The undershoot of the step 0.3 us after a release is 126.3 to 126.9 mV at ss_cold and tt, 112.3 mV at ff_hot and 152.9 mV at ss_hot, where it was 153.0 mV before. Quiescent current at tt is 106.5 uA, where it was 103.0 uA with attempt 5, because the flag rests high at tt without load and the boost then draws about 3.6 uA. Power-down current at ff_hot is 1.23 uA. Accuracy at ss_cold over 20 samples is 4.67 mV (mean plus three sigma). Accuracy and startup were run with the array of attempt 5, whose clear neither bench exercises. The array rows hold at every corner at 1.62 and 1.98 V, the clear of four units is done 31 to 46 ns after the code edge, and coarse_on_part is 0.68 to 0.93 at 1.8 V. tests/test_ctrl.py passes, with the two deliberate bugs caught. The cutoff bench (ldo_cutoff is unchanged), psr, the loop benches, the controller's own supply current and the crossings were not run this round, apart from load_step at ff_hot and 1.62 V.

## 6. Open

The ring figure at ss_hot stays at 15.1 mVpp (14.9 mVpp in the probed copy of attempt 6) after six recorded attempts, and is handed back as pending. What remains is the AP stage's return from the clamp after the array has left. It would need the FVF to stay damped while MPA re-enters conduction with the clamp still sinking, that is, with VOUT 20 to 60 mV high and no load, and a sink that brings VOUT back from about 180 mV above VREF within about 150 ns (roughly 120 uA on average into 100 pF) without MPA turning on and off. The undershoot rows at ss_hot (153.6 mV on load_step, 152.7 mV on wake) belong to the AP stage and did not move.

ripple_heavy at ff_hot is 9.55 mVpp, inside its limit by 0.45 mVpp, and did not change with this round. There the fine code settles to a cycle of four decisions over three codes (37, 38, 39, 38) rather than a dither of one unit. The load falls almost exactly on code 38, where X is within 1 mV of XR at the decision, and the decision there follows the direction of the last step. A fine unit at ff_hot and 1.98 V carries about 90 uA, and each step moves VOUT by about 5 mV.

At ff_hot and 1.62 V, a crossing outside CI, load_step gives settle 25.4 mV (24.7 mV before, from the earlier walk) and an error of 18.4 mV at 5 mA, which was 18.3 mV before and is the AP stage's.
