# crossings-misses: rows missed at the crossed corners

`make crossings JOBS=7` was run on 2026-12-23 on commit b3c1447, which added the crossing ss, -40 C, 1.98 V and the dither bench at the four crossings at 1.98 V; doc/crossings.rst holds its table. 61 runs gave values; six missed a row. None has a recorded attempt yet, so each stands in signoff/pending.

| Bench | Crossing | Miss | Earlier figure |
|---|---|---|---|
| load_step | ff, 85 C, 1.62 V | undershoot_release 173.0 mV, settle 25.7 mV | 172.3 mV and 26.2 mV on commit bcb20c1; 137.5 mV and 26.4 mV on commit fa7df8a, before PB's sink became 2 uA |
| array | ss, 85 C, 1.98 V | coarse_on_part 0.596 against at least 0.6 | 0.591 on commit bcb20c1 |
| loop | ff, -40 C, 1.98 V | boost_margin -2.4 deg | 2.0 deg on commit 65c51ee |
| loop | ff, res and cap high, 85 C, 1.98 V | boost_margin 19.5 deg | 24.5 deg on commit 65c51ee |
| loop | ss, 85 C, 1.98 V | boost_margin 44.3 deg | |
| loop | ss, -40 C, 1.98 V | boost_margin 29.2 deg | not run before |

The coarse unit of sixteen fine fingers (doc/notes/array-carry-step.md) moved the load_step figures at ff, 85 C, 1.62 V by +0.7 mV and -0.5 mV. load_step runs there with the load at 4.95 and 5.05 mA gave 172.5 and 173.4 mV on commit b3c1447 and 172.0 and 173.2 mV on commit 326cf4a, so the change lies within the spread that 1% of load gives.

The dither bench meets both rows at the four crossings at 1.98 V. The ramp at ff, res and cap high, 85 C gave 9.95 mVpp against 10: a copy of the run with VOUT and the code written out showed 9.1 to 9.9 mVpp in every 0.5 us of the ramp, the carry at code 32 included, so the figure is that of one fine step (about 94 uA there), as is ripple_heavy at ff_hot.

## Reading

At ff, 85 C and 1.62 V the regulator holds VOUT 18.9 mV off VREF at 5 mA, against 0.7 mV at 1.98 V, so some device of the AP stage or the EA runs short of headroom at the low supply when it is fast and hot; the settle row reads that error and the undershoot after a release starts from it. Which device is not found yet. The step after a release grew by 35 mV with the 2 uA sink on PB (doc/notes/ap-blink-rearm.md), which lifts the overshoot's hand-back; at the four sign-off corners the same change lowered that undershoot.

coarse_on_part is held at the supply where the coarse units are largest (1.8 V at ss_hot); at 1.98 V their ramp drivers are slower against a larger unit, and 60% of a step is done by 150 ns.

boost_margin is already listed; the crossings give its worst figures.
