# quiescent: arbitrary controller state from the operating point

## 1. Failure

The first quiescent bench started with EN high and the controller on sky130_fd_sc_hd cells, and measured 7.6 mA at tt with no load.

## 2. Cause

An operating point gives the flip-flops of the cell view an arbitrary state. The code came up with array units on and no reset to clear them, and the overshoot clamp sank the array's current.

## 3. Fix

tb/quiescent.sp raises EN 20 ns after time zero, so the controller is reset in the operating point, and measures over five clock periods from 2.0 us, after READY. It then printed 86.7 uA at tt.
