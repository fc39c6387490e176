# layout-resistor-length: RB and RN drawn 10 um short

## 1. Failure

The first LVS run of the whole core matched every device but two: RB and RN, each 400 um of res_high_po in the schematic, came out at 390 um in the layout.

## 2. Cause

The script splits a resistor into n equal segments of l/n. Both values were typed as integers (400 and 15), and Tcl's `expr` then divides as integers, so each segment was drawn 26 um long instead of 26.667 um. The other resistors have fractional lengths and were right, which hid the fault until LVS.

## 3. Fix

The segment length is now computed as `double($l) / $n`. LVS then matched RB and RN at 400 um.
