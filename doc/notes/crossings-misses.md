# crossings-misses: rows missed at the crossed corners

`make crossings JOBS=8` was run on 2026-12-22 on commit bcb20c1 with the loop bench's post reading the clamp sweep at a start phase of -45 degrees (the change of the next commit); doc/crossings.rst holds its table. 49 runs gave values; five missed a row. None has a recorded attempt yet, so each stands in signoff/pending.

| Bench | Crossing | Miss | Earlier figure |
|---|---|---|---|
| load_step | ff, 85 C, 1.62 V | undershoot_release 172.3 mV (first step 131.3 mV), settle 26.2 mV, steady error 18.9 mV at 5 mA | 137.5 mV and 26.4 mV on commit fa7df8a, before PB's sink became 2 uA |
| array | ss, 85 C, 1.98 V | coarse_on_part 0.591 against at least 0.6 | 0.591 on commit fa7df8a |
| loop | ff, -40 C, 1.98 V | boost_margin -2.4 deg | 2.0 deg on commit 65c51ee |
| loop | ff, res and cap high, 85 C, 1.98 V | boost_margin 19.6 deg | 24.5 deg on commit 65c51ee |
| loop | ss, 85 C, 1.98 V | boost_margin 44.3 deg | |

## Reading

At ff, 85 C and 1.62 V the regulator holds VOUT 18.9 mV off VREF at 5 mA, against 0.7 mV at 1.98 V, so some device of the AP stage or the EA runs short of headroom at the low supply when it is fast and hot; the settle row reads that error and the undershoot after a release starts from it. Which device is not found yet. The step after a release grew by 35 mV with the 2 uA sink on PB (doc/notes/ap-blink-rearm.md), which lifts the overshoot's hand-back; at the four sign-off corners the same change lowered that undershoot.

coarse_on_part is held at the supply where the coarse units are largest (1.8 V at ss_hot); at 1.98 V their ramp drivers are slower against a larger unit, and 59% of a step is done by 150 ns.

boost_margin is already listed; the crossings give its worst figures.
