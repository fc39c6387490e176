# layout-guard-rings: contacts on every side of a guard ring

## 1. Failure

Transistors drawn with guard rings contacted on all four sides (viagb, viagt, viagl and viagr at 100) failed Magic's rules mcon.1, mcon.2 and met1.1 at every corner of the ring, on the generator cell alone.

## 2. Cause

Each side gets its own mcon array and metal1, and the arrays of two sides overlap at the corners with cuts that do not line up.

## 3. Fix

Only the bottom side of each ring carries mcon and metal1 (viagb = 100). The other sides stay li, which also lets a metal1 strap leave the ring over its side, as the single narrow finger of MSWR does. The m2 rail over the bottom side is the body pin of every device.
