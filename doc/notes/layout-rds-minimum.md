# layout-rds-minimum: RDS at the generator's minimum length fails DRC

## 1. Failure

RDS (res_high_po, w = 1.41 um, l = 0.5 um) drawn by the kit generator failed Magic's rule P+ poly.1a: the xhrpoly body was 0.34 um long against a minimum of 0.35 um. The generator cell alone, with nothing around it, fails the same way.

## 2. Cause

The generator accepts l = 0.5 um as its minimum, but it shortens the drawn body by 0.08 um at each end (its l_delta), so the body is 0.34 um.

## 3. Fix

RDS is drawn with l = 0.52 um, which gives a 0.36 um body and passes both DRC decks. The resistance rises by about 1% through the body term. The schematic gives l = 0.52 um as well.
