# amaldo_ctrl: power-up state that never drained

## 1. Failure

A controller that powers up with EN already high, while VIN ramps, starts from whatever its flip-flops hold. In Icarus a coarse register of 0000111100000000 stayed there for 200 down decisions. Four units stuck on push 1.6 to 6 mA into VOUT at no load, and the overshoot clamp then holds VOUT about 95 mV high. Every bench started with EN low, so none saw it.

## 2. Cause

The full and empty tests looked at one bit each (coarse_empty was !coarse[0]), and the shifts assumed a thermometer code. With bit 0 clear the register counted as empty, so it neither stepped down nor lent a borrow, and the ones above bit 0 stayed forever.

## 3. Fix

Each register is now read as the thermometer code of its lowest run of ones, and every rule acts on that code, so any pattern becomes a proper code at the first gated clock edge. The code registers are also cleared at every edge of the start-up hold, which the architecture already required. The rules are in the note on the integrator rules.

tests/ctrl_random_tb.sv runs the RTL in Icarus from 200 seeded random states of every register, EN high, forced and released at time zero, with a plant that answers up while the code is below a random target. All 200 runs settled to a one-unit dither with no coarse move, the slowest by cycle 49, with no unknown output (`make test`). tests/cases/ctrl_raw_register.patch puts the raw register back in place of its code, and the same bench then reports failures, which the unit test requires.
