# layout-mim-overlap: damping capacitor over an X riser

## 1. Failure

After MIB was redrawn with fingers of 23 um, the script still wrote the GDS, and LVS failed with "the ports vss and x are shorted (that net is the substrate's)".

## 2. Cause

The taller column raised MPA into the height of the Cd block, whose right-hand units reached 1 um past the left edge of the column. The bottom plate of the lower right unit (m3, VSS) then lay over an X riser of MPA. The capacitor procedure added its plates to the list of shapes without checking them, so the spacing check that stops the script on a short never saw the overlap.

## 3. Fix

MIM plates now pass the same check as every wire, and the script stops on "m3 of vss ... meets x" for that placement. The AP columns start AP_GAP to the right of the wider of the replica EA and the Cd block.
