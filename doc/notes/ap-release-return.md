# ap-release-return: ringing and dip after a release on the extracted core

## 1. Failure

With the start hold in place, the ring rows missed on load_step after the releases at 8 us and 11 us, with the core extracted. The worst corner was ss_hot at 42.5 and 50.8 mVpp for the two releases. VOUT peaked at 1.60 V, the EA wound EAO down from 1.37 to 1.225 V, X and N1 rang at about 40 ns per period while the clamp handed VOUT back, and VOUT then dipped to 1.339 V.

## 2. Causes

Three effects were found in copies of the run deck with the inner nodes probed (load_step, ss_hot).

1. MCSW sat in the source of MCS, so its drop came off MCS's VSG and the clamp held VOUT higher.
2. At 1.62 V the release lifts VOUT to within about 40 mV of VIN, where the array's current collapses by itself. M10 carries little at first, NS rises at only 3 to 5 mV/ns, and the hold-off through MW1 began about 60 ns after the edge. The EA meanwhile pulled up to 9 uA out of EAO, its tail current plus the charge of its tail node, which follows VOUT.
3. When the clamp pulls VOUT down from the peak, the droop detector reads the fall as a droop. N1 rises, MB drives X low against the clamp, and X, N1 and the controller's cut-off flag ring together. Blocking the boost removed this ring (3.6 mVpp on both releases), but it also removed the lift that the ring gave VOUT. The wound-down EA then left VOUT at 1.35 V when the step came 0.3 us after the release, and that step undershot by 205 mV or more.

## 3. Attempts

Each attempt was run on load_step at ss_hot. Ring is given per release (8 us / 11 us) and undershoot as the first step / the step 0.3 us after a release. Attempts marked "copy" were edits of the extracted netlist in a copy of the run deck. The others were drawn, checked by LVS and run with `signoff sim`.

| Attempt | Change | Ring, mVpp | Undershoot, mV |
|---------|--------|------------|----------------|
| 0 | Stage as found | 42.5 / 50.8 | 156.3 / 155.5 |
| 1 (copy) | MW2 and MW3 W = 8, MWL 5 uA | 38.2 / 51.4 | not taken |
| 2 (copy) | As 1, MCSW shorted | 13.2 / 32.5 | not taken |
| 3 | MCSW moved to MCS's drain as a transmission gate with MCSN | 23.4 / 36.3 | 156.2 / 155.5 |
| 4 | As 3, MNC (a 1/24 copy of M10 on NS) holding N1 down, drawn beside the clamp | 18.4 / 28.5 | 167.8 / 167.1 |
| 5 | As 4 with MNC beside the boost, MW1 at 1/24, MW2 and MW3 W = 1, L = 0.5 | 16.2 / 22.5 | 161.6 / 160.7 |
| 6 (copy) | As 5 without MNC, a PMOS on W1 lifting GP (1 uA pull-up of W1 from PB) | 3.6 / 3.6 | 160.4 / 204.9 |
| 7 | MWH on HD into the hold-off, PMOS on W1 lifting GP | 3.6 / 0.7 | 156.8 / 484.9 |
| 8 | MWH, PMOS on HDB lifting GP | 3.5 / 0.7 | 156.5 / 618.0 |
| 9 | As 3, with MWH on HD and MW2 and MW3 W = 1, L = 0.5 (kept) | 17.1 / 19.9 | 156.2 / 155.4 |

In attempts 7 and 8 GP was lifted by up to 0.45 V and recovered through RB and CC far too slowly. It still sat 0.3 V above its rest level when the next step came, so the boost was dead for that step. An N1 or GP block stays open until the EA wind-down itself is cured.

## 4. Results

The kept design (attempt 9) gave these figures with the core extracted. Ring is the row's figure, with the per-edge values for the releases at 8 us and 11 us in parentheses. The figures before the change (attempt 0) were taken from the same worktree.

| Corner  | load_step ring, mVpp | wake ring, mVpp | undershoot, mV | undershoot_release, mV |
|---------|----------------------|-----------------|----------------|------------------------|
| tt      | 5.2 (3.3 / 3.7), before 11.6 | 3.7  | 130.0 (129.2 before) | 127.9 |
| ss_cold | 13.3 (7.1 / 13.3)    | 8.6             | 130.3          | 128.6                  |
| ss_hot  | 19.9 (17.1 / 19.9)   | 17.5            | 156.2 (156.3 before) | 155.4            |
| ff_hot  | 8.6 (1.6 / 0.3)      | 6.1             | 115.4          | 114.2                  |

At ff_hot the worst edge is now the step 0.3 us after the release (8.6 mVpp), not a release. ripple_heavy at tt is 25.7 mVpp both before and after the change, and settle at ff_hot is 21.4 mV.

## 5. Open

The ring rows still miss at ss_cold (13.3 mVpp on load_step) and at ss_hot (19.9 on load_step and 17.5 on wake). The remaining cause is the EA wind-down of about 100 mV on EAO during the first 70 ns of the overshoot. A hold-off capped below the EA's tail cannot undo that, and the tail-node charge alone exceeds the tail. The boost's ring after the hand-back then lifts VOUT back. A cure needs either a shorter overshoot (how soon the array leaves after a release, which is the controller's part) or a way to stop the EA's tail during a clamp event, and only then a block of the boost during the hand-back.

The following rows were not run on the kept design: ap_off, ap_blink, ap_rest, loop, startup, quiescent and power_down. HD is high while the stage wakes parked, so MWH returns the capped 4 uA into EAO during every start-up. The start hold's rows and startup must therefore be run before this change is merged.

## 6. Later

The run of every row on commit bcb20c1 (`signoff run signoff/amaldo.toml --only spec`, 2026-12-22, core extracted) meets both ring rows: ring 9.93 mVpp at its worst (ss_cold) and ring_wake 5.73 mVpp. Between the two, the layout regrouped the boost (doc/notes/layout-boost-wiring.md), the controller walks faster, and PB's sink became 2 uA from NBIAS (doc/notes/ap-blink-rearm.md): with the sink gated from GN at 2 uA, ring at ss_hot was 13.7 mVpp (`signoff sim ... load_step --corner ss_hot`), and from NBIAS 8.6 mVpp. The margin at ss_cold is 0.07 mVpp, so the row stays close to its bound. The rows that section 5 lists as not run were all run there and are met, startup 1.27 us at ss_cold.
