# ap-loop-method: loop gain through nodes inside ldo_core

## 1. Method

EAO, EAOR and VR are nets inside ldo_core, and the FVF loop closes inside ldo_ap, so none of the three loops can be cut from a testbench. tb/loop.sp and tb/replica_loop.sp therefore cut nothing. For a node pair (a, b) through which the loop passes, a current is injected at a and then at b, and the four node voltages form the impedance matrix Z of the pair. The loop gain is

    L = -Z12 Z21 / (Z11 Z22)

which is the return ratio of the loop through a with both sides loaded, so that 1 + L is the return difference of the pair. The AP loop uses the pair (EAO, VOUT), which contains the FVF loop, the FVF uses (X, VOUT), and the replica loop uses (EAOR, VR). Internal nets are reached by their flattened names (xcore.eao), which an extracted core must keep.

## 2. Check against Tian's method

On an FVF with ideal bias that can be cut at X (tt, 1.5 mA, 2 pF damping), Tian's method gave a phase margin of 39.4 degrees at 25.2 MHz and the two-port formula 39.6 degrees at 25.3 MHz. The two differ only below 1 MHz, where the ideal bias loop of that test circuit is split between the two sides.

## 3. Limits

The pair (X, VOUT) also carries the path through the EA, so below the AP crossover the FVF figure includes the AP loop. A loop whose gain stays below one at every frequency has no margin, and figures.py then refuses the table. Before the light-load bleed was added this happened at ff_hot without load, where M2 sat in triode and the clamp held VOUT. Both figures are now measured at every corner and load.

## 4. States and bias

tb/loop.sp takes nbias and pbias from ldo_bias and includes ldo_bias, ldo_comparator, ldo_array and the bench load beside ldo_core. At each load it runs four states: MPA at its set current, the code at 0, the boost engaged with the code at 0, and the clamp sinking 4.5 mA of array current without load, as after a release. In the clamp state MPA is cut off, so the fast loop is taken through the pair (NS, VOUT) instead of (X, VOUT). The boost state has its own figure, boost_margin_deg.
