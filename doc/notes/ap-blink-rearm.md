# ap-blink-rearm: the droop boost after a short EN low

## Failure

A 0 to 5 mA step 2 us after EN returns from 60 ns low, the start-up time, took VOUT to 25 mV at ss_cold and to 780 mV at ss_hot. Without the EN low the same step dips VOUT to 1284 mV at ss_cold. The runs were hand-edited copies of the ap_blink run folders with the core extracted (CI run of commit ab13fec), run with ngspice outside CI on 2026-12-22. No row stepped the load after a short EN low: blink_dip watches VOUT without load, and undershoot_wake steps 2 us after the first wake-up from 0 V.

## Cause

While EN is low, MBN's gate GN follows NBIAS to 0 V, PB floats up to VIN through the diode MBP, and MGPOFF holds GP at VIN. When EN returns, PB and GP, with CC's 0.5 pF on GP, come down on MBN's 0.5 uA alone. At ss_cold PB was still at 0.85 V 2 us after the return against 0.56 V at rest, so MKS was off, VK and VKC stayed at 0 V, N1 at 0 V, and MB's cascode was off: the boost was not armed, and X fell on Ib alone while the load drained C_OUT at 50 mV/ns. On the first wake-up VOUT ramps, CN lifts GN, and MBN sinks more, which is why undershoot_wake did not see this.

## Attempts

Judged on the same copy at ss_cold with the edit made in the extracted netlist (device multipliers), then on the design through `signoff sim signoff/amaldo.toml ap_blink` at each corner.

| Change | VOUT minimum, ss_cold, step 2 us after the 60 ns low |
|---|---|
| none (MBN 1/1 at 0.5 uA, MBP 4/0.5) | 25 mV |
| MBN and MBP four times (2 uA; MP, MKS, MKS2 keep their currents) | 1290 mV; PB at rest again 1.4 us after the return |
| the same, with MKS, MKR and MDR twice as well | 1313 mV, N1 overshoots to 0.68 V during the re-arm |

The first change was taken into the design, on the schematic and in the layout (MBN two fingers of 2 um, MBP four of 4 um); LVS matches. It costs 1.5 uA of quiescent current. In the CI run of its commit (65c51ee) it lifted the undershoot of the step that follows a release at ff_hot from 104 to 157 mV and the ripple at 5 mA there to 10.11 mVpp: a release lifts GN through CN, and the fourfold sink, gated from GN, then pulled PB down and fired the boost in the overshoot (overshoot 282 mV). The sink was then moved to NBIAS, a fixed 2 uA that the VOUT ramp no longer opens; at 2 uA the ramp's charge in PB is still removed in time (undershoot_wake 101 mV and wake_inrush 3.67 mA at ss_cold).

| Sink | blink_step, ss_cold | undershoot, ff_hot | ripple at 5 mA, ff_hot | wake_inrush, ss_cold |
|---|---|---|---|---|
| 0.5 uA from GN (before) | VOUT to 25 mV | 104 mV | 9.53 mVpp | 3.68 mA |
| 2 uA from GN | 93.0 mV | 157.0 mV | 10.11 mVpp | 4.91 mA |
| 2 uA from NBIAS (kept) | 99.0 mV | 127.6 mV | 9.88 mVpp | 3.67 mA |

The last line's ff_hot figures are with MDR back at 5.6 um (doc/notes/ap-boost-mismatch.md); its ss_cold figures were taken with MDR at 8.4 um.

## Result

A new project row, blink_step, steps 0 to 5 mA 2 us after EN returns from 60 ns and from 300 ns low, at every corner, at most 150 mV. With the 2 uA sink gated from GN (`signoff sim ... ap_blink`, core extracted, 2026-12-22); the kept design's figures are in the CI run named in the README:

| Corner | blink_step | blink_dip | wake_inrush |
|---|---|---|---|
| tt | 113.4 mV | 54.8 mV | 2.46 mA |
| ss_cold | 93.0 mV | 40.9 mV | 4.91 mA |
| ss_hot | 138.7 mV | 80.3 mV | 2.06 mA |
| ff_hot | 114.0 mV | 53.0 mV | 3.02 mA |

With the sink gated from GN, the faster PB also armed the boost earlier on the first wake-up, and wake_inrush at ss_cold rose from 3.68 mA to 4.91 mA; from NBIAS it is 3.67 mA. A step while HOLD is still set, inside the start-up time, still meets the stage parked (doc/notes/ap-hold-high-vout.md).

## The boost state of the loop bench

The stiffer PB showed a fault of tb/loop.sp. It held the detector gates 15 mV below rest with DC currents computed from a 10 nA probe, whose shift (under 1 mV) lies within the solver's tolerance. With the new PB that probe read 17 kohm at ff_hot, GP sat 59 mV below rest, and the boost margin read -8.4 deg. The bench now takes the 2 by 2 resistance matrix of the two gates from 100 nA probes, since GN sets PB's sink and so moves GP too, corrects twice, and prints the shifts it reached (15.00 mV at ff_hot and ss_cold). The boost margin then reads 33.5 deg at ff_hot with 5 mA and 40.5 deg without load, and 66.1 and 68.6 deg at ss_cold (`signoff sim signoff/amaldo.toml loop --corner ff_hot,ss_cold --samples 0`).
