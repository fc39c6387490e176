# ap-supply-rejection: damping capacitor on VIN

## 1. Design

The bottom plates of the damping capacitor of X now sit on VIN instead of VSS. To every loop both rails are AC ground, so no margin moves. Near 1 MHz, where the capacitor is about 20 kOhm and larger than the damping resistor, the branch now ties X to VIN rather than to VSS. MPA's gate then follows the supply ripple, and the FVF has less of MPA's current ripple to correct. Nothing else is changed for supply rejection, because margins and undershoot come first.

## 2. Result

The table below gives psr_db (5 mA, 50 mVpp at 1 MHz, schematic) before the change, with the change alone, and for the kept design, which also has the layout wire loads, the doubled detector and 10 pF of damping (see the note on layout wire loads).

| Corner | Plates on VSS, 8 pF | Plates on VIN, 8 pF | Kept design, 10 pF |
|--------|---------------------|---------------------|--------------------|
| tt | -13.9 | -18.5 | -16.5 |
| ss_cold | -12.2 | -15.6 | -13.4 |
| ss_hot | -5.5 | -8.4 | -6.2 |
| ff_hot | -13.3 | -15.8 | -15.8 |

Every corner improves on the stage before the change. The row psr (a stretch row, -14 dB) is met at tt and ff_hot and missed at ss_cold and ss_hot. The kept design gave -14.8 dB at ss_cold with 8 pF, and the two added units cost the rest. They were kept because fvf_margin without load at ss_cold fell to 44.4 degrees under mismatch with 8 pF and is a bound row.

## 3. Limit at ss_hot

At ss_hot and 1.62 V the array carries about 3.7 mA of the 5 mA through switches in triode with 0.22 V across them, so 25 mV of supply ripple changes the array current by about 11 %, some 0.4 mA. MPA must carry the opposite ripple, which asks X to move by about twice the supply ripple. The damping branch can at most make X follow the supply, and the rest falls to the FVF's loop gain near 1 MHz, which the damping capacitor itself limits. A smaller damping capacitor raises psr at ss_hot (see the note on the pass device, section 4) but costs the FVF margin without load, so it was not changed.
