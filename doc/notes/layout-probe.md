# layout-probe: a probe on a missing net reads 0 V

## 1. Failure

With the probe of the loop bench renamed to a net that the extracted core does not have (xcore.eaox), ngspice printed no error. The current source on that name created a new node, which the operating point left at 0 V, and only the post script stopped, on a loop gain of zero.

## 2. Cause

A node name that reaches into a subcircuit is not checked by ngspice; an unknown one becomes a floating node of the top level.

## 3. Fix

After the first operating point, the loop bench requires xcore.eao to sit above 0.3 V (it rests near 1.2 V) and otherwise prints an error line, which voids the run in signoff. The core configuration runs the same loop bench as the whole circuit, and with the wrong name its run fails with "xcore.eaox reads 0 V, so the probe is not on the EA output" (tt, no load, extracted core).

The probes on GP, GN, N1 and NS inside ldo_ap have no such guard.
