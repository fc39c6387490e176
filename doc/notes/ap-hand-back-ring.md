# ap-hand-back-ring: ringing after the clamp hands VOUT back

## 1. Failure

After a 5 to 0 mA release the overshoot clamp holds VOUT until the array has left, then hands it back to the FVF. On tb/ap_release.sp X then rings with little damping and VOUT follows. The table below gives VOUT and X peak to peak about their 100 ns centred running mean, from 200 ns after the second release until the next step 2 us later (schematic, with the stage of the note on power-down).

| Corner  | VOUT, mVpp | X, mVpp |
|---------|------------|---------|
| tt      | 13.1       | 321     |
| ss_cold | 13.0       | 632     |
| ss_hot  | 12.6       | 442     |
| ff_hot  | 5.6        | 53      |

## 2. Whole circuit

With the controller and array of the ring repair merged, the ring rows miss on load_step and wake, and ripple_heavy misses at ss_hot. The stage before the power-down change gave the same figures, so that change neither caused nor cured them. The table below gives both (schematic).

| Corner  | load_step ring, before / after | wake ring, before / after | ripple_heavy, before / after |
|---------|--------------------------------|---------------------------|------------------------------|
| tt      | 17.6 / 17.3                    | 12.0 / 12.1               | 2.5 / 2.5                    |
| ss_cold | 33.9 / 32.4                    |  — / 28.0                 | 3.3 / 3.3                    |
| ss_hot  | 15.4 / 11.8                    |  — / 13.4                 | 16.8 / 16.9                  |
| ff_hot  | 29.7 / 30.8                    | 29.6 / 30.7               | 7.6 / 7.6                    |

Wake at ss_cold and ss_hot was not run on the earlier stage.

## 3. Open

Neither a damping of X for the hand-back nor a block of the boost during it was tried. The controller's ring note gives 4.3 to 7.2 mVpp on load_step for the stage that it was run with. The cause of the present miss was not found.
