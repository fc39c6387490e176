# Comparator decisions that turned on the time step

## 1. Symptom

In the 20-sample mismatch run of the comparator bench at tt, one sample failed to toggle with the input at its measured offset plus and minus 1 mV, so decide_ns could not be measured. The same deck toggled correctly with a transient step limit of 0.05 ns or 0.2 ns and failed only with 0.1 ns.

## 2. Cause

With the default reltol of 1e-3, ngspice accepts an error of about 1 mV on nodes near 1 V. The preamp outputs sit near 0.75 V, and a 1 mV input moves them apart by only about 5 mV, so the solver error was of the order of the signal. Decisions close to the threshold then depended on the time points chosen.

## 3. Fix

The bench sets `option reltol=1e-4` before its analyses. With it, offset_mv and decide_ns were the same for step limits of 0.05, 0.1 and 0.2 ns, and equal to the values with reltol at 1e-5. Every one of the 20 samples at tt and at ss_cold then toggled. The run time of the bench rose by about 40%.
