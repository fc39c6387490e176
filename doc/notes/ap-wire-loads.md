# ap-wire-loads: layout wire loads on the AP stage

## 1. Loads

The schematics of the core now carry the wiring capacitance that the extraction of the first layout found, in place of the earlier estimates. That layout had MPA at 100 fingers, so the load on X is scaled for 170. The part of X that runs along MPA's gate strap (110 of the 170 um in the earlier estimate) is scaled by 170/100 and the rest is kept, which gives 86 fF × (110/170 × 1.7 + 60/170) = 125 fF. Of the extracted 86 fF only 23 fF went to VSS and the rest to other nets. The whole load is placed to VSS, since a load to VIN would help supply rejection and so flatter it.

The table below lists each load as the schematics now hold it.

| Net | Cell | Before | Extracted, 100 fingers | Now |
|-----|------|--------|------------------------|-----|
| X | ldo_ap | 30 fF | 86 fF | 125 fF |
| VSET | ldo_ap | 7 fF | 26 fF | 26 fF |
| N1 | ldo_ap | 6 fF | 24 fF | 24 fF |
| XR | ldo_replica | 10 fF | 35 fF | 35 fF |
| EAO | ldo_core | none | 247 fF | 247 fF |

About 180 fF of the load on EAO is the parasitic between the plates of the four C_B units, which the kit's MIM model leaves out (see the note on wiring capacitance across MIM plates).

## 2. Failure

With these loads and the stage otherwise unchanged, the undershoot of the whole circuit rose above the specification's 150 mV at ss_hot, chiefly because N1 charges more slowly on a droop. The FVF margin at ff_hot with 5 mA fell to the limit under mismatch. The table below gives the figures (schematic).

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot |
|-------|--------|----|---------|--------|--------|
| load_step | undershoot_mv | 158.9 | 127.1 | 156.0 | 114.8 |
| wake | undershoot_mv | 127.5 | 127.0 | 155.7 | 106.8 |
| loop, 20 samples, 5 mA | fvf_margin_deg, lowest | | | | 45.0 |

The 158.9 mV at tt belongs to the step 2 us after a release, which the stage as it was also gave without these loads (159.8 mV), because VOUT then still sits about 46 mV low while the controller removes its last coarse units. That step depends on the controller's timing and is not a figure of the AP stage alone.

## 3. Attempts

Three figures decided between the attempts: the undershoot of load_step, the FVF margin over 20 mismatch samples, and the ringing of VOUT after a step 0.3 us after a release. The last is VOUT's peak to peak about its 100 ns running mean from 200 to 400 ns after that step, read from the waveforms of ap_release and load_step, and the stage as it was gave 6.5 mVpp there at ff_hot. The table below lists the attempts in order. Undershoot is given for tt, ss_hot and ff_hot, where it was largest.

| Attempt | Change | load_step undershoot (mV) | Ringing after the step past a release (mVpp) | FVF margin, lowest of 20 (deg) |
|---------|--------|---------------------------|----------------------------------------------|--------------------------------|
| 1 | detector currents doubled (MP 4.8 uA, MN1 9.6 uA, MK twice as wide) | 108 / 132 / 95 | 201 on ap_release at ff_hot | 36.8 at ff_hot, 5 mA |
| 2 | attempt 1 with MDR at 16.8 um, so that N1 rests lower | 116 / 142 / 98 | 210 on ap_release at ff_hot | 48.9 at ff_hot, 5 mA |
| 3 | attempt 2 without MDM, MPM and MPO, MDR at 12.6 um | 157 / 137 / 117 | 142 on load_step at tt | 52.5 at ff_hot, 5 mA |
| 4 | detector currents at 1.5 times, MDR at 8.4 um | 117 / 143 / 101 | 49 on ap_release at ff_hot | 39.2 at ff_hot, 5 mA |
| 5 | attempt 1 with a cascode on MB, its gate on VK | 123 / 147 / 127 | 8 on ap_release at ff_hot | 54.4 at ff_hot, 5 mA |
| 6 | attempt 5 with the detector at 2.5 times | 120 / 142 / 120 | 72 on load_step at tt | 53.1 at ff_hot, 5 mA |
| 7 | attempt 5 with MDR at 5.6 um | 119 / 142 / 119 | 6 on ap_release at ff_hot | 44.4 at ss_cold, 0 mA |
| 8 | attempt 7 with the cascode twice as wide and MDR at 8.4 um | 126 / 151 / 129 | 8 on ap_release at ff_hot | 45.7 at ss_cold, 0 mA |
| 9 | attempt 7 with RDP at 16 kOhm | ss_hot 143 | | 42.1 at ss_cold, 0 mA |
| 10 | attempt 7 with the damping capacitor at 10 pF | 149 / 142 / 119 | 6 on ap_release at tt | 46.7 at ff_hot, 5 mA |

The doubled detector restores the undershoot but makes the boost react hard when the clamp lets go. After a release the clamp holds VOUT about 60 mV high, the detector gates follow it through 35 ns, and when VOUT comes back at the next step the detector sees that return as part of the droop. At ff_hot the boost then pulled X so far that VOUT overshot into the clamp, and the boost and the clamp took turns for more than 700 ns. At ff_hot, MB's drain at X near 1.25 V had also raised MB through DIBL to about 75 times MD. The cascode holds MB's drain near MD's, which takes that excess away at ff_hot and leaves the slow corners as they were. Attempt 3 was dropped because at tt VOUT rang at 142 mVpp after the step 0.3 us after a release. Attempt 10 was kept.

## 4. Result

The kept design has the detector at twice its first currents, MDR at 5.6 um, MB behind a cascode whose gate is on VK, and 10 pF of damping with its bottom plates on VIN (see the note on the damping capacitor on VIN). MDM, MPM and MPO stay. The table below gives its figures with all loads (schematic, no mismatch).

| Bench | Figure | tt | ss_cold | ss_hot | ff_hot |
|-------|--------|----|---------|--------|--------|
| load_step | undershoot_mv | 148.8 | 118.8 | 142.3 | 119.3 |
| load_step | undershoot_release_mv | 148.8 | 58.0 | 74.7 | 119.3 |
| wake | undershoot_mv | 119.1 | 118.7 | 142.0 | 106.2 |
| ap | ap_undershoot_mv | 121.2 | 112.3 | 133.7 | 115.4 |
| ap_release | release_step_mv | 46.3 | 66.9 | 52.6 | 57.6 |
| ap_release | late_step_mv | 112.6 | 111.7 | 135.7 | 103.6 |
| loop | phase_margin_deg, lower of 0 and 5 mA | 62.3 | 72.5 | 65.0 | 75.7 |
| loop | fvf_margin_deg, lower of 0 and 5 mA | 61.8 | 55.1 | 59.9 | 64.8 |
| replica_loop | phase_margin_deg | 54.3 | 57.3 | 57.3 | 51.3 |
| startup | settle_us | 0.78 | 1.16 | 1.07 | 0.52 |

The 148.8 mV at tt is again the step 2 us after a release. VOUT sat 46.6 mV low before it, as with the stage before this change (46 mV), and the step itself took VOUT down by a further 102 mV, against 114 mV before. That figure moves with the controller's timing. In attempt 7 VOUT sat 20 mV low before the same step, which then gave 110 mV.

Over 20 mismatch samples at ss_cold and ff_hot (0 and 5 mA) tb/loop.sp gives a loop margin of 59.5 degrees or more and an FVF margin of 46.7 degrees or more (ff_hot, 5 mA), 47.5 at ss_cold without load. tb/ap_rest.sp over 20 samples at tt and ff_hot gives at most 1.91 uA in the clamp and 274.3 uA of analog current. The quiescent current at tt is 101.2 uA against 96.2 uA before, the extra being the detector's doubled current. power_down at ff_hot draws 1.21 uA.

## 5. Ringing

Ringing was read as in section 3, from 200 to 400 ns after each edge, with X and VOUT written out by tb/ap.sp. On tb/ap.sp VOUT rings at 1.2 mVpp or less after every edge at every corner, and X at 13 mVpp or less. On tb/ap_release.sp the steps 0.3 and 2 us after a release give 6.2 mVpp or less. The release at 4 us gives 12.9, 9.8, 14.0 and 4.8 mVpp at tt, ss_cold, ss_hot and ff_hot, against 12.1, 10.1, 12.3 and 4.3 mVpp before. That window falls where the clamp hands VOUT back to the FVF while the bench's array current fades, and VOUT is then still falling by 120 mV. The boost conducts hard there, and the cause is that of the note on the engaged boost (section 4). On the whole circuit the windows after both releases of load_step stay at 2.1 mVpp or less, and the larger figures after the steps (up to 57 mVpp at ff_hot) are the controller's coarse units, as before this change.
