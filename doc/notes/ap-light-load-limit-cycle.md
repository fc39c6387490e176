# ap-light-load-limit-cycle: relaxation cycle of the AP stage at 1 mA after a release

## 1. Failure

At ss_cold some mismatch samples of the whole macro fell into a sustained oscillation of about 57 MHz and 110 mVpp at 1 mA, with the code at 0. The accuracy row's run on commit b3c1447 gave 25.9 mV (mean plus three sigma) through one such sample, which started oscillating from the bench's operating point. tb/release.sp (1 mA, 5 mA from 3 us, 1 mA again from 6 us, CLK and EN from inverters) shows the state after an ordinary release. On commit 07b6728 (`signoff sim signoff/amaldo.toml release --corner ss_cold --samples 20`, core extracted, with the load then scaled at 5 mA only) samples 1, 2, 10, 12, 14 and 20 of 20 were still oscillating 2 to 3 us after the release, with |VOUT-VREF| of 36.9 to 78.6 mV against 25 mV. The committed bench scales the load at both levels; on commit cf10713 (the circuit of 07b6728) the same command gives samples 3, 7 and 17 in the cycle at 87.6, 59.2 and 108.4 mV, and the other 17 within 3.3 mV. A release to 0 mA does not enter the state, because VOUT then falls too slowly to fire the droop boost.

## 2. Cause

Inner nodes of sample 2 were written out over the cycle. Each period runs as follows.

1. The droop boost pulls X to its floor (0.13 V), MPA delivers about 7 mA for 2 to 3 ns, and VOUT rises by about 110 mV.
2. N1 falls back 2 ns after VOUT's minimum. M2, with VOUT now 70 mV high, lifts X to 0.88 V, well past the point where MPA cuts off (about 0.75 V at ss_cold).
3. With MPA off, VOUT falls at the load current over 100 pF, 10 mV/ns. X comes back only on Ib (23 uA) and on the damping resistor towards DR, so it is still above MPA's cut-off when VOUT passes VREF.
4. VOUT falls 40 mV below VREF, the detector fires again, and the cycle repeats.

The release enters the cycle because the clamp hands VOUT back with X at 1.36 V. Every sample enters it for a few cycles, and in about one sample in three the decay is too slow and the cycle holds.

The following single changes were tried on copies of the run folders of samples 2 and 12 of the extracted netlist of commit 07b6728, with ngspice and signoff's start-up file. Each was judged on |VOUT-VREF| from 8 to 9 us.

| Change | Sample 2 | Sample 12 |
|--------|----------|-----------|
| none | 71.4 mV | 78.6 mV |
| MB's gate at VSS (no boost) | 3.7 mV | |
| M10's gate at VSS (no clamp) | 73.4 mV | |
| MW1's gate at VSS (no hold-off of the EA) | 71.8 mV | |
| MDM's gate at VSS (boost not fed into the damping diode) | 78.2 mV | |
| Ib 20% larger | 79.3 mV | 80.8 mV |
| CN 1.5 and 2 times larger | 79.8 and 83.1 mV | 86.5 and 89.0 mV |
| MBC's gate from an ideal copy of VK | 81.7 mV | 90.4 mV |
| 20 kOhm in parallel with RDP (about 10 kOhm) | 3.7 mV | 2.5 mV |

The boost sustains the cycle and the clamp does not. Ib alone is too small to bring X back in time, whereas DR, the damping capacitor's node, stays within 0.36 to 0.39 V over the cycle, near X's rest level. A lower damping resistor ties X more closely to it, which is the reading of why the last change ends the cycle; its waveforms were not written out.

## 3. Attempts

Each attempt was run on the whole macro with the core drawn and extracted (`signoff sim signoff/amaldo.toml release --corner ss_cold --samples 20`, then `load_step --corner ss_hot,ff_hot,tt,ss_cold`).

| Attempt | Change | Release, 20 samples | Undershoot ss_hot / tt | Result |
|---------|--------|---------------------|------------------------|--------|
| 1 | detector pull-down MN1 at 22.4 um (11.2 uA), so that the boost rests further off | 19 met, one at 96.8 mV | | not kept |
| 2 | MN1 at 25.6 um (12.8 uA) | 0.6 to 3.9 mV | 150.6 / 149.6 mV | undershoot row missed |
| 3 | MN1 at 22.4 um and MB at 10.08 um (1:24) | 0.6 to 4.2 mV | 148.3 / 147.4 mV | not kept, the boost was weakened by 10 to 24 mV of undershoot |
| 4 | RDP at 10 kOhm (l = 9.35 um) | 0.05 to 4.1 mV | 139.3 / 127.3 mV | not kept, fvf_margin_mismatch 32.4 deg |
| 5 | RDP at 12 kOhm (l = 11.1 um), a 2 pF gate capacitor on VG (MCVG, W/L 88/3) and a 0.35 uA dead zone on PM (MPZ from PB) | 0.1 to 3.0 mV, one at 59.9 mV | 121.7 / 123.2 mV, but 117.8 mVpp of ripple at ss_hot at light load | not kept |

Attempts 1 to 3 mend the cycle by weakening the boost, which raises the undershoot of every load step. Attempt 4 acts at the cause and cost 0.9 mV of undershoot at ss_hot. It lowered the load step's ring from 8.5 to 3.0 mVpp at ss_hot and from 9.5 to 4.1 mVpp at ss_cold, met the accuracy row (4.17 mV) and passed `signoff run signoff/core.toml`. The ripple at 5 mA rose from 9.54 to 9.66 mVpp at ff_hot, and the listed crossing miss at ff, 85 C, 1.62 V rose from 173.0 to 175.8 mV. The CI run of commit 4493117 then gave 32.4 degrees of FVF margin at ss_cold without load in sample 17 of 20 (fvf_margin_mismatch, at least 45), a row that the 20 kOhm resistor meets, so the change was taken back on commit 8aa1990. An earlier stage had given 38.3 degrees at ss_cold without load at 10 kOhm (doc/notes/ap-light-load.md, section 4); whether MDM, below, was behind that figure too was not run.

The margin of attempt 4 was traced afterwards, on copies of the loop bench's run folders (ss_cold, no load), and it was not the resistor. The draw of that layout's sample 17 gives 36.9 degrees with RDP set back to 20 kOhm too, and sample 17 of the committed layout's draw gives 59.3 degrees with RDP at 10 kOhm. The operating point of the failing sample differs in PM (0.56 V against 0.75 V) and VG (1.47 V against 1.38 V): MDM, a minimum device like MD, carries enough current at rest to feed VG, and MDN then takes the damping resistor well below RDP. With MDM's gate at VSS the sample gives 56.3 degrees; with an ideal current of 0.1, 0.25 and 0.5 uA from VIN into PM, so that MPM conducts only above it, 39.3, 54.4 and 56.2 degrees. The committed layout's draw has no such sample (55.0 degrees at worst), so the row holds there. This weakness stands in signoff/pending as design:boost_copy_mismatch.

Attempt 5 added that dead zone, and two changes tried first on copies of the release bench's run folders of commit cf10713 (samples 3, 7 and 17, all in the cycle at 20 kOhm):

| Change on the copies | Sample 3 | Sample 7 | Sample 17 |
|----------------------|----------|----------|-----------|
| none | 87.6 mV | 59.2 mV | 108.4 mV |
| 2 pF from VG to VSS | 0.3 mV | 0.5 mV | 66.1 mV |
| 5 pF from VG to VSS | | | 61.5 mV |
| 0.5 and 2 pF from PM to VIN (the boost's copy held longer) | 45.8 and 59.8 mV | 32.7 and 51.7 mV | 96.8 and 97.1 mV |
| RDP at 12 kOhm | | | 60.0 mV |
| RDP at 10 kOhm | | | 1.8 mV |
| MB 20% and 40% narrower | | | 103.4 and 94.6 mV |
| RDP at 12 kOhm, 2 pF on VG, 0.35 uA dead zone | 0.3 mV | 0.5 mV | 1.7 mV |

The last line was drawn and extracted, and signoff's netgen run matched the layout to the schematic; DRC (`signoff run signoff/core.toml`) was not run on it. Its own draw then left sample 3 in the cycle until 2.45 us after the release (59.9 mV); on a copy, 10 kOhm ended it (2.9 mV) and 2 pF more on VG did not (61.0 mV). The loop bench at ss_cold and ff_hot, with and without load, 20 samples, met every margin (FVF margin 57.2 degrees at worst), but the boost margin at ff_hot and 5 mA fell from 27.1 to 26.1 degrees. The load step at ff, 85 C, 1.62 V gave 174.1 mV of undershoot after a release (173.0 before). At ss_hot the capacitor on VG set the stage oscillating at light load (117.8 mVpp): without load VG's diode carries nanoamps, so the capacitor holds VG at its heavy-load level for microseconds after a release, and MDN stays on. Without the capacitor the same run gives 0.03 mVpp. A 0.25 uA bleed into VG bounded that memory, but with RDP at 10 kOhm it took the FVF margin without load at ss_cold to 39.8 degrees and the undershoot at ss_hot to 150.7 mV. The capacitor on VG did lower the undershoot at ss_hot from 140.6 to 121.7 mV at 12 kOhm, which was not pursued in this issue.

## 4. Status

The circuit is that of commit 07b6728. accuracy_release and accuracy stand in signoff/pending with five recorded attempts. The release row's figures show that a damping resistor near 10 kOhm ends the cycle in every sample run so far, but the resistor costs about 3 mV of undershoot on the step after a release at ff, 85 C, 1.62 V, a listed miss that the issue does not let grow. A repair therefore needs either a pull on X that acts only while X is above MPA's cut-off, or a boost whose firing is bounded after it has fired once, with the undershoot at that crossing checked first.
