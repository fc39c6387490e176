# layout-finger-width: the boost rest moved by the drawn finger width

## 1. Failure

The first redraw of the repaired AP stage chose finger widths to suit the columns, for example MBP as two fingers of 2 um where the schematic has one of 4 um. LVS matched, since it merges parallel devices, but the loop bench on the extracted core at ff_hot gave N1 at rest 0.418 V against 0.458 V on the schematics, and boost_margin_deg of 65.6 and 56.5 degrees (0 and 5 mA) against 23.0 and 14.7 degrees.

## 2. Cause

The kit's models are binned by finger width, so one finger of 4 um and two of 2 um do not carry the same current at the same gate voltage. MKS and MKS2 copy MBP's current at 2 um, and that current sets the rest level of N1 through MKR, MDR and MK. A copy of the schematic with MBP as two fingers of 2 um gave N1 at 0.421 V and 68.4 degrees of boost margin at ff_hot without load (`signoff sim` on that copy, schematic).

## 3. Fix

Every device is drawn with the finger width, finger count and length of its schematic. The devices redrawn for this are MBP, MFX, MIB, MSW, MB, MFOL, MFS, MIBR, M2 (one finger of 10 um on each side of M2R), M10 (four fingers of 12 um on each side of MG0) and the EA tail. A comparison of the extracted netlist with the schematics, finger by finger over model, width and length with the dummies left out, then matches all 289 fingers.

The extracted core then gives N1 at 0.457 V and boost margins of 18.1 and 16.4 degrees at ff_hot, against 23.0 and 14.7 degrees on the schematics. Note that the boost state at ff_hot is this sensitive to MBP's finger width.
