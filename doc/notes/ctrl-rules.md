# amaldo_ctrl: integrator rules

## 1. Design

amaldo_ctrl is a coarse and fine thermometer integrator. The code is n = 16·c + f units, where c (0 to 16) is the number of ones in the coarse register and f (0 to 15) the number in the fine register, so n runs from 0 to 271. The comparator decides on the rising edge of CLK, and the code moves on the falling edge, half a period later. A separate input, cutoff, flags the pass device MPA nearly cut off, and the controller then empties the code at once. A third output, slow, tells the array which coarse changes it may ramp.

The ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | input | 10 MHz clock, gated inside while EN is low |
| en | input | high enables, asynchronous reset while low |
| cmp | input | comparator decision, high for up (MPA above its set current) |
| cutoff | input | high while MPA carries less than about 6% of its set current, asynchronous |
| coarse[15:0] | output | coarse switches, thermometer code from bit 0 |
| fine[14:0] | output | fine switches, thermometer code from bit 0 |
| slow | output | high while the coming code edge is a coarse move, a take-back or a clear |
| ready | output | high once the integrator runs |

The state is held in the registers below, 45 flip-flops and two latches in all.

| Register | Bits | Clock | Reset (EN low) |
|---|---|---|---|
| sync | 2 | falling CLK, ungated | 0 |
| hold | 4 | falling CLK, gated | 0 |
| cutoff_seen | 1 | rising CLK, gated | 0 |
| coarse, fine | 16, 15 | falling CLK, gated | 0 |
| last_up | 1 | falling CLK, gated | 0 |
| streak | 4 | falling CLK, gated | 0 |
| armed | 1 | falling CLK, gated | 1 |
| coarse_last | 1 | falling CLK, gated | 0 |
| slow | 1 (latch) | open while CLK is high | 0 |
| clock gate | 1 (latch, sky130_fd_sc_hd__dlclkp_1) | open while CLK is high | follows sync |

## 2. Rules

At each falling edge of CLK while READY is high, with up = cmp and same = (up == last_up), exactly one of rules 3 to 6 applies, in the order given.

1. Each register is read as the thermometer code of its lowest run of ones. Bits above the first zero are ignored, so 0000111100000000 reads as an empty register. Every rule below acts on these codes, and after the first edge both registers hold proper codes.
2. A register is full when all its bits are one and empty when bit 0 is zero. The code never wraps: n stays within 0 to 271.
3. Clear. If cutoff_seen is high, both registers empty, armed is set and coarse_last is cleared.
4. Coarse move. If armed, same, and streak is 2 or more (three equal decisions, this one included), the coarse register moves one step in the direction of up. An up move on a full coarse register fills the fine register instead, and a down move on an empty one empties it. coarse_last is set when the coarse register moved.
5. Take-back. If armed, not same, and coarse_last is set (the first reversal after a coarse move), the coarse register moves one step in the direction of up, which undoes the last move, and armed is cleared.
6. Fine step. Otherwise the fine register moves one step in the direction of up. Up on a full fine register carries: the fine register empties and the coarse register steps up, unless it is full. Down on an empty fine register borrows: the fine register fills and the coarse register steps down, unless it is empty.
7. At the same edge streak becomes 1 after a reversal and otherwise counts up to 15, last_up takes up, and coarse_last is cleared unless rule 4 moved the coarse register.
8. Re-arm. If not armed, same, and streak is 15 or more (sixteen equal decisions, this one included), armed is set. Rule 3 sets armed and rule 5 clears it, ahead of this rule.
9. slow is high from the rising edge of CLK, once cmp has settled, through the following falling edge and the low phase after it, exactly when that falling edge applies rule 3, 4 or 5. Carries and borrows of rule 6 therefore switch at full speed.

A constant load settles to a dither of one fine step with no coarse move. The two codes may straddle the coarse and fine boundary, (c, 15) and (c + 1, 0), and then every edge carries or borrows.

## 3. Start-up and power-up

EN low resets every register asynchronously and gates the clock. After EN rises, sync takes two falling edges to open the clock gate, and hold then counts eight gated edges, at each of which both code registers are cleared. READY then rises and the rules of section 2 apply.

A supply that ramps while EN is already high can leave any pattern in any register. The controller still reaches proper codes at the first gated edge, because of rule 1 and the clearing while not running, and hold reaches eight within eight edges. tests/ctrl_random_tb.sv checks this from 200 seeded random states of every register, with a plant that answers up while n is below a random target and flags cutoff when n exceeds the target by more than 24 units. Each run must settle within 300 cycles to a dither between the target and one unit below with steps of one unit, keep proper codes from the fifth cycle on, raise READY by the twelfth, and set slow exactly for the coarse changes that are not carries or borrows. Any unknown on an output fails the run. The slowest of the 200 runs settled at cycle 49.

## 4. Large-error path

ldo_cutoff compares one 2 um finger of MPA, driven from X, with a narrow copy of the replica finger, driven from XR. It asserts cutoff when MPA falls to 5.9 to 7.2% of its set current over the corners (4.4 to 8.9% over 20 mismatch samples at tt), 14 to 21 ns after X steps to cut-off, and releases it within 5 ns once MPA conducts again (cutoff bench).

The threshold lies below the set current less the largest coarse step, which is about 17% of the set current at ff_hot and 1.98 V, so an overshoot of one coarse step at the end of a walk never trips the flag. It also lies below the no-load current of MPA at ff_hot (about 10%), so the flag there rests low with the code at zero. At tt, ss_cold and ss_hot MPA carries less than the threshold at no load, the flag rests high and rule 3 keeps an empty code empty.

A flag that rises at time t is sampled at the next rising edge of CLK, at most 100 ns later, the code empties at the falling edge 50 ns after that, and the coarse switches ramp off within 45 ns. After a 5 to 0 mA release the array current fell to zero within 250 ns at every corner (load_step with the code probed).

No path acts on an underload. After a 0 to 5 mA step MPA carries the load until the walk of rule 4 catches up, 1.25 us after the step at ss_hot, and VOUT stays within 12.3 mV of VREF from 1 us after the step (load_step, ss_hot).
