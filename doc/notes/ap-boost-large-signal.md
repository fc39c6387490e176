# ap-boost-large-signal: a droop boost without small-signal gain

## 1. Aim

While the droop boost conducts, it adds a transconductance from VOUT to X of several times M2's, and at ff_hot the FVF loop then has too little margin (see the note on the engaged boost). A boost that acts only on large signals was tried in this round: a detector that snaps once VOUT has fallen past a threshold and drives a fixed pull-down or a fixed charge into X, so that while engaged it adds no gain from VOUT to X. No such boost was found that also meets the undershoot limit at every corner. The linear boost stays, with the changes of the note on layout wire loads, and the row boost_margin stays pending (section 5).

## 2. What the step needs

The runs of section 3 show three things that any boost must meet.

- For a 0 to 5 mA step X must fall by 0.37 V (ff_hot) to 0.56 V (ss_hot), about 0.5 pC on X.
- The 8 pF damping capacitor must follow X by the same amount, another 3 to 4.5 pC. Once MPA's current rises, MDN joins the capacitor to X, and its charge flows back into X at up to a few hundred uA. The FVF alone can sink only Ib (23 to 30 uA), so a boost that stops before the capacitor has followed lets X rise again and VOUT collapse.
- The charge needed varies by a factor of 1.5 over the corners and falls with the size of the step. A fixed dose that suits ss_hot overshoots by 100 to 250 mV at ff_hot and on smaller steps, and a dose that suits ff_hot leaves ss_hot to collapse.

A pull-down that is held fixed while VOUT is low fails in a different way. As VOUT recovers, M2 must take over the fixed current, VOUT rises by M2's change in VSG, and the detector, whose reference follows VOUT through 35 ns, then sees the return as a new droop. With the FVF's own delay this forms a relay loop, which oscillates.

## 3. Attempts

Attempts 1 to 3 ran on a copy of tb/ap.sp in which MB was disconnected and ideal elements stood for the new boost, to find out what it must do before drawing it in transistors. Attempts 4 and 5 are transistor circuits in a copy of ldo_ap on the same bench. Unless marked, the wire loads are those of the first estimate. The table below lists the undershoot of the 0 to 5 mA step at tt, ss_cold, ss_hot and ff_hot.

| Attempt | Boost | Undershoot (mV) | Other result |
|---------|-------|-----------------|--------------|
| 1 | Comparator on VOUT against its 35 ns mean, 20 mV threshold, 10 mV hysteresis, 0.7 ns delay, switching 200 uA into X | 115 / 93 / 152 / 78 | at ff_hot it kept switching for 480 ns, 55 mVpp at about 20 MHz, and with 300 uA and a 15 ns decay all four corners oscillated at 40 to 57 mVpp |
| 2 | The same comparator (15 mV, 1.5 ns) firing a fixed charge into X, 300 uA decaying over 15 ns (4.5 pC) | 120 / 84 / collapse / collapse | over 25 ns (7.5 pC) ss_hot gave 85 mV, but tt and ff_hot overshot 115 and 122 mV and then collapsed |
| 3 | Charge split between X and the damping node DR in a ratio of 1 to 6, started when VOUT falls faster than 8 mV/ns and stopped below 3 mV/ns, MB at 1:10 | 66 / 56 / 83 / 84 | overshoot at most 27 mV. Without MB, with 250 uA and a 1.5 ns delay: 69 / 70 / 81 / 121 |
| 4 | Transistors: a trip device on N1, a 0.29 pF capacitor precharged from a two-diode stack and switched into a 1:3:18 mirror that sinks from X and DR, MB at 1:15 | 131 / 115 / 141 / 110 | overshoot at most 11 mV. MB at 1:15 alone gives a boost margin of 54.5 and 47.6 degrees at ff_hot (0 and 5 mA), and MB at 1:10 gives 27.9 to 70.1 degrees over 20 mismatch samples at ff_hot with 5 mA |
| 5 | Attempt 4 without MB, the charge switched off by a detector of VOUT's slope, layout wire loads | see below | with an ideal slope detector 1 ns late: 127 / 110 / 133 / 128 |

The transistor slope detectors of attempt 5 were too slow at the bias currents that the quiescent budget allows. The table below lists them with the undershoot they gave.

| Slope detector | Bias | Undershoot (mV) | Fault |
|----------------|------|-----------------|-------|
| 0.13 pF into the source of a common-gate NMOS, mirrored against a sink | 1 uA | 258 / 1205 / 539 / 482 | the charge started 2 ns late and stopped 7 ns after VOUT's minimum |
| 0.13 pF onto the gate of one NMOS against a current load | 1 uA | 349 / 1372 / 538 / 260 | the enable edge, driven by the 1 uA load alone, took 6 ns |
| 0.2 pF onto the gates of a PMOS and an NMOS in push-pull, each biased from its own decoupled diode | 1 uA | 174 / 147 / 184 / 181 | the release came 5 ns after VOUT's minimum, when the high-passed droop had decayed |

The first two detectors ran with MDM still feeding MD's current into the damping diode. Without MB that current reaches X and caused the collapses at ss_cold, so their undershoot overstates the detectors' own fault. The timing faults were read from the detector nodes.

A linear boost with less gain was also tried, to find the trade. The table below gives the boost margin at ff_hot (0 and 5 mA) against the undershoot on tb/ap.sp.

| Change | Boost margin (deg) | Undershoot (mV) |
|--------|--------------------|-----------------|
| MB at 1:20 (W 8.4) | 44.7 / 37.2 | 140 / 113 / 132 / 125 |
| MB at 1:15 (W 6.3) | 54.5 / 47.6 | 170 / 143 / 162 / 153 |
| MDR at 16.8 um, so that MB rests at half | 23.3 / 18.9 | 117 / 110 / 132 / 103 |
| Rds at 0.1 kOhm and MPO at 12:1, so that the damping resistor falls further while the boost conducts | 25.0 / 23.1 | 122 / 104 / 128 / 100 |
| layout wire loads, doubled detector, MB behind a cascode with its gate on VK | 31.8 / 21.2 | 123 / 113 / 135 / 119 |
| layout wire loads, doubled detector, MD, MB and MDR at L = 0.25 | 24.8 / 17.5 | 127 / 115 / 142 / 117 |

Every linear variant lies near one line, about 45 degrees for 140 mV, because the boost's gain while engaged is its large-signal current divided by the droop that produces it. These boost margins were taken with the earlier way of holding the boost state in tb/loop.sp, before the bisection of section 5.

## 4. Direction

Attempt 3 shows that a boost with no small-signal gain can meet the undershoot limit, if the charge is split between X and DR and stops when VOUT stops falling. What is missing is a detector that turns the charge off within about 1 ns of VOUT's minimum at a few uA of bias. A latch that is set by the trip on N1 and reset by VOUT's slope, or a slope detector whose node rests near its switching point as N1 rests near MD's, are the next things to try.

## 5. Status

The boost of ldo_ap stays linear. Its architecture is as before: the detector's pull-up and pull-down on N1 follow VOUT through CC and CN, MD and MB mirror N1's excess current into a pull-down on X at 1:30, and MDM adds MD's current to the damping diode so that the damping resistor falls while the boost conducts. Three things changed (see the note on layout wire loads): the detector runs at twice its first currents, MDR is 5.6 um wide, and MB's drain reaches X through a cascode whose gate is on VK. The cascode holds MB at 1:30 of MD at every corner, where before DIBL at ff_hot raised it to about 75.

tb/loop.sp holds the same engaged state as before, both detector gates 15 mV below rest, since the boost has no other state to hold. The current fed into X in that state is now found by bisection (see the note on the engaged boost). The table below gives boost_margin_deg (loop, schematic, no mismatch) for the kept design.

| Corner | 0 mA | 5 mA |
|--------|------|------|
| tt | 59.8 | 60.5 |
| ss_cold | 60.0 | 74.7 |
| ss_hot | 63.5 | 69.9 |
| ff_hot | 19.7 | 17.5 |

Over 20 mismatch samples at ff_hot it spans -14.7 to 51.5 degrees with 5 mA and -25.0 to 54.6 degrees without load, and at ss_cold 52.5 degrees or more. The row boost_margin stays pending with 17.5 degrees at ff_hot and 5 mA as its best figure.
