# layout-schematic: LVS of the core against the present schematics

## 1. Failure

The lvs check of the core configuration fails before it compares a device: "the schematic holds ideal elements, which can't be drawn". It names the estimated wire loads that the drawn blocks still carry.

## 2. Cause

The estimated wire loads stay in the schematics once the core is drawn, and the kit's LVS has nothing to match them with. Every other device of ldo_ap, ldo_replica and ldo_ea is drawn as the schematic gives it, with the same finger width and length (layout-finger-width).

## 3. Fix

The schematics need the changes below. They are not made here, since spice/ belongs to the block owners.

| File | Change | Reason |
|---|---|---|
| spice/ldo_ap.spice | remove Cw_x, Cw_vset, Cw_n1, Cw_ns, Cw_gp, Cw_gn, Cw_pb, Cw_gb, Cw_vg, Cw_d2 | the drawn wiring replaces them |
| spice/ldo_replica.spice | remove Cw_xr, Cw_vsetr | the same |
| spice/ldo_ea.spice | remove Cw_out | the same |
| spice/ldo_core.spice | remove Cw_eao | the same |

With these lines removed in copies under build/, the drawn core of the second AP round (cascode MBC, Cd of ten units on VIN) passes drc (KLayout and Magic), and lvs reports 90 devices and 9 ports matched. The extracted netlist is written and simulated even while lvs fails, with the schematic's net names, so the loop figures do not wait for the change.

## 4. Extracted wiring

The table below compares the wiring capacitance that Magic extracts on the sensitive nets (every coupling of the net, to any other net) with the estimate that the schematic carried. The extracted figures are those of the second AP round and of the present core, where the droop boost is drawn as one group (layout-boost-wiring). On NS and EAO most of it is the plate-to-plate parasitic of the MIM units on the net (layout-mim-extraction), about 27 fF for C1 and 46 fF for each unit of C_B.

| Net | Second round (fF) | Present (fF) | Schematic estimate (fF) |
|---|---|---|---|
| X | 107.7 | 106.8 | 125 |
| XR | 40.1 | 43.8 | 35 |
| VSET | 28.6 | 32.5 | 26 |
| N1 | 34.0 | 16.7 | 24 |
| NS | 80.9 | 81.1 | 7 |
| EAO | 267.3 | 261.6 | 247 |

Most of the load on X lies inside MPA, where the gate bus of 170 fingers runs beside the VIN and VOUT straps (45 fF to VIN, 28 fF to VOUT). N1 was 10 fF above its estimate in the second round because MP, MN1 and MK had twice their former fingers, and the estimate was taken from the layout before that change. It is now below the estimate, since N1 runs on one short riser over the boost devices.
