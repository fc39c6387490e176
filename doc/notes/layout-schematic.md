# layout-schematic: LVS of the core against the present schematics

## 1. Failure

The lvs check of the core configuration fails before it compares a device: "the schematic holds ideal elements, which can't be drawn", naming Cw_x, Cw_vset, Cw_n1 and Cw_gb of ldo_ap, Cw_out of both ldo_ea, and Cw_xr and Cw_vsetr of ldo_replica.

## 2. Cause

The estimated wire loads stay in the schematics once the core is drawn, and the kit's LVS has nothing to match them with. Two devices also cannot be drawn as the schematic gives them. XCD is one MIM of 39 x 39 um, above the 30 um limit on a side, and RDS at l = 0.5 um fails DRC when the kit generator draws it (layout-rds-minimum).

## 3. Fix

The schematics need the changes below. They are not made here, since spice/ belongs to the block owners.

| File | Change | Reason |
|---|---|---|
| spice/ldo_ap.spice | remove Cw_x, Cw_vset, Cw_n1, Cw_gb | the drawn wiring replaces them |
| spice/ldo_ea.spice | remove Cw_out | the same |
| spice/ldo_replica.spice | remove Cw_xr, Cw_vsetr | the same |
| spice/ldo_ap.spice | XCD as two units, w = l = 27.5 um, in parallel | 3067 fF against 3072 fF for one unit of 39 um |
| spice/ldo_ap.spice | XRDS l = 0.52 | the shortest length that the generator draws clean |

With these changes made in copies under build/, the drawn core passes drc (KLayout and Magic), and lvs reports 69 devices and 9 ports matched. The extracted netlist is written and simulated even while lvs fails, with the schematic's net names, so the loop figures below do not wait for the change.
