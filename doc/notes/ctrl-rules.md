# amaldo_ctrl: integrator rules

## 1. Design

amaldo_ctrl is a coarse and fine thermometer integrator. The code is n = 16·c + f units, where c (0 to 16) is the number of ones in the coarse register and f (0 to 15) the number in the fine register, so n runs from 0 to 271. The comparator decides on the rising edge of CLK, and the code moves on the falling edge, half a period later. Coarse changes ramp through the array's slow drivers over 100 to 250 ns, and the decisions taken while a unit ramps are dropped, so that every decision that is used sees the whole step, or most of it once a walk has shown that the units are small. A separate input, cutoff, flags the pass device MPA nearly cut off. It turns every switch off at once, without the clock, and the registers are emptied at the next falling edge.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock, gated inside while EN is low |
| en | input | high enables, asynchronous reset while low |
| cmp | input | comparator decision, high for up (MPA above its set current) |
| cutoff | input | high while MPA carries less than about 6% of its set current, asynchronous |
| coarse[15:0] | output | coarse switches, thermometer code from bit 0, all low while kill is set |
| fine[14:0] | output | fine switches, thermometer code from bit 0, all low while kill is set |
| slow | output | high while a coarse unit ramps or is about to, and while kill is set |
| ready | output | high once the integrator runs |

The state is held in the registers below, 46 flip-flops and two latches in all.

| Register | Bits | Clock | Reset (EN low) |
|---|---|---|---|
| sync | 2 | falling CLK, ungated | 0 |
| running | 1 | falling CLK, gated | 0 |
| kill | 1 | falling CLK, gated, set by cutoff without the clock | 0 |
| cutoff_seen | 1 | rising CLK, gated | 0 |
| coarse_bits, fine_bits | 16, 15 | falling CLK, gated | 0 |
| last_up | 1 | falling CLK, gated | 0 |
| streak | 4 | falling CLK, gated | 0 |
| walk | 3 | falling CLK, gated | 1 (armed) |
| blank | 2 | falling CLK, gated | 0 |
| slow_held | 1 (latch) | open while CLK is high | 0 |
| clock gate | 1 (latch, sky130_fd_sc_hd__dlclkp_1) | open while CLK is high | follows sync |

walk holds three flags of the rules below in one register. It is 0 while disarmed and 1 while armed with no coarse move at the last used edge. Values 2 to 5 are armed with 1 to 4 or more rule 5 moves in a row, the last one at the last used edge. armed is walk ≠ 0, coarse_last is walk ≥ 2, and deep is walk ≥ 5, that is, at least four moves of the walk came before this edge.

## 2. Rules

At each falling edge of CLK while READY is high, with up = cmp and same = (up == last_up), exactly one of rules 3 to 7 applies, in the order given.

1. Each register is read as the thermometer code of its lowest run of ones. Bits above the first zero are ignored, so 0000111100000000 reads as an empty register. Every rule below acts on these codes, and after the first edge both registers hold proper codes.
2. A register is full when all its bits are one and empty when bit 0 is zero. The code never wraps: n stays within 0 to 271.
3. Clear. If cutoff_seen is high, both registers empty, armed is set and coarse_last is cleared. blank becomes 1 if the coarse register held any unit.
4. Blank. If blank is not zero, the decision is dropped. Nothing changes except blank, which counts down by one.
5. Coarse move. If armed, same, and streak is 2 or more (three equal decisions, this one included), the coarse register moves one step in the direction of up. With up and an empty coarse register, streak 1 or more suffices (two equal decisions), because a walk after a release starts there and the first unit cannot overshoot by more than itself. An up move on a full coarse register steps the fine register up by one instead, and a down move on an empty one steps it down by one, so the code never jumps by fifteen fine units at once. (An earlier version filled or emptied the fine register there; with an empty coarse register and a full fine register a down move then took 15 units off in one edge. Found by the review that tried to break the repaired circuit, case B6.) coarse_last is set when the coarse register moved.
6. Take-back. If armed, not same, and coarse_last is set (the first reversal after a coarse move), the coarse register moves one step in the direction of up, which undoes the last move, and armed is cleared.
7. Fine step. Otherwise the fine register moves one step in the direction of up. Up on a full fine register carries: the fine register empties and the coarse register steps up, unless it is full. Down on an empty fine register borrows: the fine register fills and the coarse register steps down, unless it is empty.
8. When rule 5 or 6 moves the coarse register, blank becomes 2 for a step up and 3 for a step down. A step up of rule 5 with deep set (the fifth or a later move of a walk) sets blank to 1. A carry or borrow of rule 7 sets no blank.
9. At every edge of rules 3, 5, 6 and 7, streak becomes 1 after a reversal and otherwise counts up to 15, and last_up takes up. walk counts up, saturating at 5, when rule 5 moved the coarse register, and otherwise returns to 1 if armed. A blanked edge (rule 4) leaves them alone, so the counts of rules 5, 8 and 10 are counts of decisions that were used.
10. Re-arm. If not armed, same, and streak is 15 or more (sixteen equal decisions, this one included), armed is set. Rule 3 sets armed and rule 6 clears it, ahead of this rule.
11. slow_held is high from the rising edge of CLK, once cmp has settled, through the following falling edge and the low phase after it, exactly when that falling edge applies rule 3, 4, 5 or 6. slow is slow_held or kill. Carries and borrows of rule 7 therefore switch at full speed, and a ramp keeps its slow drivers through the blanked cycles that follow it.
12. Kill. cutoff high sets kill at once, and while kill is set every coarse and fine output is low and slow is high, whatever the registers hold. kill is sampled with the comparator on the rising edge of CLK into cutoff_seen, the next falling edge applies rule 3, and kill clears at that edge unless cutoff is still high. From then on the outputs and the registers agree. Without the hold, the flag would fall as soon as MPA conducted again and the switches would come back before the clear.

A constant load settles to a dither of one fine step with no coarse move. The two codes may straddle the coarse and fine boundary, (c, 15) and (c + 1, 0), and then every edge carries or borrows. A coarse unit is sixteen fingers of the fine unit, so such a carry moves one fine step (rows code_step_low and code_step_high).

The table below gives the time from a coarse change to the next decision that is used, against the ramp that the array bench measures at 1.62 and 1.98 V over the four corners.

| Change | Blanked decisions | Next decision used | Ramp done within 10%, array bench |
|---|---|---|---|
| coarse step up (rule 5 or 6) | 2 | 250 ns after the code edge | 129 to 218 ns |
| fifth or later step up of a walk (rule 5) | 1 | 150 ns after the code edge | 59 to 98% of the step done at 150 ns |
| coarse step down (rule 5 or 6) | 3 | 350 ns after the code edge | 140 to 297 ns |
| clear of a non-empty code (rule 3) | 1 | 150 ns after the code edge | the switches were already off (section 4) |

A step up must be complete when the next decision is taken, unless the units are known to be small. At ff_hot and 1.98 V a coarse unit carries about 86% of the set current, and a decision that saw only part of the last unit could walk one unit further, which leaves MPA near its cut-off threshold. A step down that is not quite complete only makes the next decision lean down, which the fine register corrects, so the down ramps may run closer to their window.

Four rule 5 moves that still left MPA above its set current bound the size of a unit. MPA takes at most the full load and its bleed, about 5.3 mA, and the set current is taken here as at least 1.35 mA (1.5 mA at tt, less 10% for RR). A decision that sees a share p of the last step can then add a second unit too many only if 4 + p units fit within 3.95 mA, so the unit is below 0.86 mA. The extra unit leaves MPA above the highest cut-off threshold of section 4 (9.5% of the set current) as long as p is at least 0.58. Units of that size occur near 1.8 V, where p is 0.67 at ss_hot and 0.78 at ss_cold (array bench at 1.8 V), and MPA then keeps at least 0.23 mA. At 1.98 V the units (1.08 to 1.50 mA) are too large for a second extra unit, and at 1.62 V, where the walks are long, they are 0.36 to 0.53 mA, so even two units too many leave MPA at 0.29 mA or more.

## 3. Start-up and power-up

EN low resets every register asynchronously and gates the clock. After EN rises, sync takes two falling edges to open the clock gate. While running is low, streak counts eight gated edges, at each of which both code registers are cleared, and then running and READY rise and streak restarts at 0. The start-up count has no register of its own.

A supply that ramps while EN is already high can leave any pattern in any register. The controller still reaches proper codes at the first gated edge, because of rule 1 and the clearing while not running, and running rises within eight edges. tests/ctrl_random_tb.sv checks this from 200 seeded random states of every register, with a plant that answers up while n is below a random target and flags cutoff when n exceeds the target by more than 24 units. Each run must settle within 300 cycles to a dither between the target and one unit below with steps of one unit, keep proper codes from the fifth cycle on, raise READY by the twelfth, and set slow exactly for the coarse changes that are not carries or borrows. The two updates after one of the first four slow steps up of a walk, the update after a later one, and the three after a slow step down must leave the code alone unless they empty it. A coarse step up other than a take-back must follow at least three equal decisions that were used, or two from an empty coarse register, counted from the start-up hold or from a reversal. When cutoff rises, no unit may be on 0.5 ns later, slow must be high, and no unit may come back on before the code update that follows. With the coarse register unchanged and no cut-off, the fine code may move by one unit at most. Any unknown on an output fails the run. The slowest of the 200 runs settled at cycle 65. The test also applies two deliberate bugs to copies of the controller and expects the bench to fail: a coarse register read as it stands, and deep steps from the second move of a walk.

## 4. Large-error path

ldo_cutoff compares one 2 um finger of MPA, driven from X, with a narrow copy of the replica finger, driven from XR. It asserts cutoff when MPA falls to 5.8 to 7.1% of its set current over the corners (3.5 to 9.5% over 20 mismatch samples at each corner), 19 to 23 ns after X steps to cut-off, and releases it within 5 ns once MPA conducts again (cutoff bench). In power-down it holds cutoff low, so that the array keeps its fast drivers.

The threshold lies below the set current less the largest coarse step at ff_hot and 1.98 V, so the overshoot of one coarse step at the end of a walk never trips the flag. It also lies below the no-load current of MPA at ff_hot, so the flag there rests low with the code at zero. At tt, ss_cold and ss_hot MPA carries less than the threshold at no load, the flag rests high, kill stays set and rule 3 keeps an empty code empty.

The flag reaches the array as well as the controller. In the array it turns the fast drivers off through an input that trips near 0.5 V, below the controller's threshold, so that no code bit can fall while the fast pull-ups are still enabled, and it adds twenty times the normal diode current to the ramp pull-ups' bias. Four coarse units then fall from 90 to 10% of their current in 15 to 26 ns (array bench). After a 5 to 0 mA release in load_step the flag rises 28 to 38 ns after the load edge (load_step with the code probed, releases at 8 and 11 us, every corner).

No path acts on an underload. After a 0 to 5 mA step MPA carries the load until the walk of rule 5 catches up. The last coarse change of that walk comes 1.15 us after the step at ff_hot, 1.65 us at tt and 2.65 us at ss_hot and ss_cold (load_step with the code probed).
