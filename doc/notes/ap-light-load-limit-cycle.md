# ap-light-load-limit-cycle: a sustained oscillation at 1 mA in one mismatch sample

## 1. Failure

In the accuracy row's mismatch run at ss_cold (`signoff run signoff/amaldo.toml --only spec` on commit b3c1447), sample 20 gave an error of 35.1 mV, where the other 19 gave 0.5 to 3.5 mV, so the row read 25.9 mV (mean plus three sigma) against 25 mV. VOUT in that sample oscillates at about 50 MHz with 136 mVpp from 0.14 us until the load rises to 5 mA at 2 us. X swings between 0.16 and 0.95 V, and N1, NS and GP swing with it, so the droop boost and the overshoot clamp fire in every cycle. The code stays at 0.

## 2. Reach

The oscillation is a second stable state of the AP stage at 1 mA in this sample, and the design of commit 326cf4a has it too. Copies of the sample's run folder were run with ngspice and the same start-up file as signoff.

| Run, ss_cold, sample 20 | VOUT | X |
|---|---|---|
| commit 326cf4a, accuracy bench as signoff runs it (`signoff sim ... accuracy --samples 20`) | no oscillation, error 3.7 mV | |
| commit 326cf4a array, the same deck with eight more nodes saved | 81.9 mVpp, 0.5 to 2.5 us | 353 mVpp |
| commit 326cf4a array, 1 mA, a 1 us step to 5 mA at 3 us, back to 1 mA at 4 us | steady before the step, 123.1 mVpp from 4.5 to 6 us after the release | 711 mVpp |
| array of commit b3c1447, the same load schedule | 128.2 mVpp before the step, 2.6 mVpp after the release | |

The operating point from which the accuracy bench starts is not quite settled in this sample (EAO moves from 0.99 to 1.10 V over the first 0.15 us), and whether that start falls into the oscillation depends on the time steps, which the saved nodes change. A release from 5 to 1 mA enters it in normal operation. The same schedule without mismatch gave no sustained oscillation at tt, ss_cold, ss_hot or ff_hot (VOUT within 3.6 mVpp from 0.5 to 2 us after the release, apart from the slow return at tt).

## 3. Open

The cause is not traced. The state is the one that the boost_margin row leaves unmet, the boost engaged, here taken round a large-signal cycle with the clamp. No attempt has been made. The accuracy row stands in signoff/pending until it is mended.
