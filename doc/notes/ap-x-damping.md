# ap-x-damping: damping of X switched by VSG

## 1. Failure

The first damping network of X put a 15 kOhm poly resistor in parallel with an NMOS whose gate was tied to VIN, so that its VGS equalled the VSG of MPA and it would open at light load. At ss_cold the VSG of MPA with only Ib flowing is already about 1.0 V, so the NMOS stayed on without load. The series RC then added its doublet right at the light-load crossover of the FVF (5 MHz), and the FVF loop gain of ldo_ap alone, taken at X by the two-port method of tb/loop.sp, showed a phase margin of 37 degrees at ss_cold without load against 65 to 70 degrees at the other corners.

## 2. Fix

The gate of the NMOS (MDN) now sits one diode drop above its source, set by MDG at a current that a W/L copy of MPA at 1/950 (MSS) supplies. MDN so conducts in proportion to the pass current at every corner rather than to a threshold difference between an NMOS and a PMOS. It measures about 200 kOhm without load, 6 kOhm at 1.5 mA and 3 kOhm at 5 mA at tt. The same check then gives 65 degrees at ss_cold without load, and tb/loop.sp gives an FVF margin of 47 degrees there.

## 3. Later values

The light-load resistor is now 20 kOhm and MDN is 1:6 to MDG, for the FVF margin without load and for the margin at ff_hot with 5 mA under mismatch. MDN then measures about 4.5 kOhm at 1.5 mA and 2 kOhm at 5 mA at tt.

With MPA at 170 fingers, MDN is 1:10 to MDG, the damping capacitor is 8 pF, and MD's current is also fed into MDG while the boost conducts (see the notes on the pass device and the engaged boost).
