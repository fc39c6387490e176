# layout-boost-wiring: undershoot at ss_hot from the wiring of the droop boost

## 1. Failure

With the core extracted, the locked row undershoot (at most 150 mV for a 0 to 5 mA step in 10 ns) gave 156.3 mV at ss_hot (`signoff sim signoff/amaldo.toml load_step --corner ss_hot`, drawn core of the third AP round).

## 2. Cause

The droop boost must charge N1 within a few nanoseconds of a droop, and the drawn wiring on N1, GP and GN slowed it. The boost devices sat in one tall column with the rest-level stack, the damping resistors and MGPOFF between them, so N1 ran on a spine in the band beside the column for about 76 um, next to the spines of VK, VIN and VSS. CC and CN sat in the capacitor row above every column, and RB and RN in the resistor column of the replica, so GP and GN crossed several bands. Inside MP, MK and MN1 the metal of every drain strip ran the full finger width beside that of the source strips.

## 3. Fix

The layout was changed as listed below. No device size and no schematic changed.

- The column beside MPA now holds the rest-level stack, the PMOS of the clamp and hold-off and the damping resistors at the bottom, and the boost devices in one group at the top, from MBC and MB up to MN1, MBN, MP and MGPOFF.
- N1, GP and GN have no spines in the band. Each runs on one m3 riser over the devices that it joins, and N1 spans about 33 um.
- RB, RN, CC and CN sit in the capacitor row straight above the group, CC over the right end of MPA. GP and GN come down from their resistors, and the top plates join them on m4 at the foot of the row.
- In MP, MK and MN1 the metal covers the upper quarter of each N1 strip and the lower quarter of each source strip, and the N1 strap lies in the upper quarter. Extracted alone, MP then carries 4.2 fF on N1 instead of 7.2 fF.
- The NBIAS end of RN joins the band of the overshoot clamp, whose NBIAS spine already reaches the capacitor row. Linked to the nearest band instead, it raised the coupling between NBIAS and XR from 4.2 to 8.7 fF.

The table below gives the wiring capacitance of the sensitive nets from the extracted netlist (`signoff extract signoff/core.toml ldo_core`). The first two columns sum every coupling to nets other than VOUT.

| Net | Before (fF) | After (fF) | To VOUT, before and after (fF) | Largest other couplings after (fF) |
|---|---|---|---|---|
| N1 | 39.5 | 16.7 | 0 and 0 | VSS 6.1, VIN 3.6, GN 2.3, GP 1.8, VK 1.3 |
| GP | 30.2 | 11.7 | 25.8 and 24.1 | VIN 3.9, VSS 3.8, N1 1.8, GN 1.1 |
| GN | 49.3 | 14.7 | 38.0 and 36.2 | VSS 7.8, N1 2.3, NBIAS 1.4, GP 1.1, PB 0.9 |
| X | 79.7 | 79.1 | 27.7 and 27.7 | VIN 44.8, VSS 17.3, BC 4.3, NBIAS 3.3 |
| XR | 42.5 | 43.0 | 0.8 and 0.8 | VSS 11.6, VR 9.3, NBIAS 4.1, VSETR 3.4 |
| NS | 52.2 | 53.1 | 28.4 and 28.0 | VSS 17.9, NBIAS 12.4, ENB 8.1, VKC 4.5 |
| VSET | 29.5 | 29.1 | 3.4 and 3.4 | VSS 10.7, D2R 3.2, EAO 2.7, VSETR 2.7 |
| EAO | 257.0 | 249.9 | 12.1 and 11.7 | VSS 196.6, VR 13.4, EAOR 9.9, VIN 9.0 |

Most of the coupling to VOUT on GP and GN is the plate-to-plate parasitic of CC and CN (layout-mim-extraction).

The undershoot after the change is given in the table below (`signoff sim signoff/amaldo.toml load_step --corner CORNER`, core extracted).

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | not run | 117.4 |
| ss_cold | not run | 117.8 |
| ss_hot | 156.3 | 141.5 |
| ff_hot | not run | 104.1 |

`signoff run signoff/core.toml` then passed drc, lvs and pex, gave core_loop_margin 59.8 deg and core_fvf_margin 56.7 deg (both lowest at ss_cold), and caught both faults. The loop bench of that run gave boost_margin_deg 19.7 deg at ff_hot with 5 mA on the extracted core.

## 4. Open

N1 stays above the target of 12 fF. About 12.7 fF of the 16.7 fF lies within the devices themselves (MP 4.3, MK 2.3, MN1 2.3, MB 1.3, MD 1.2, MDM and MN1OFF 0.6 each), measured by extracting the core with the N1 riser left out. Most of that is the contact strips of N1 beside the gates and source strips, which the kit's generator draws for the schematic's finger widths. The riser adds the other 4 fF over about 33 um.

Moving MBN from under MP to above MGPOFF shortened the N1 riser by 3 um and gave N1 16.2 fF, but GP rose to 12.6 fF and GN to 15.0 fF (extracted only, no simulation), so the order above was kept.
