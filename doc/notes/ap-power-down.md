# ap-power-down: AP stage across EN falling and rising

## 1. Failures

Four faults were found on the schematic when EN changes while VOUT is charged or empty. The figures are supply currents of the analog section (ldo_bias, ldo_core, ldo_comparator and ldo_array at code 0 with the bench load) before this change.

| Case | Corner | Figure |
|------|--------|--------|
| 1 mA, then EN low | tt | 399 uA 1 us after, 36 uA at 10 us, 9.1 uA at 50 us |
| 1 mA, then EN low | ss_cold | 92 uA at 10 us, 12.8 uA at 1 ms |
| 5 mA released 20 ns before EN falls | tt | MPA 8.65 mA, M10 7.5 mA, I(VIN) 8.9 mA for about 100 ns |
| No load, EN low for 300 ns or 60 ns | tt | MPA and M10 13 to 17 mA for about 0.6 us, VOUT from 1.22 to 1.02 V (300 ns) and from 1.35 to 1.06 V (60 ns) |
| First wake-up from VOUT at 0 V | tt | MPA up to 5.1 mA, M10 up to 5.2 mA |

## 2. Causes

VKC, VK, N1 and GP had no power-down level. PB floats high once EN is low, so MKS and MKS2 turn off and leave VKC and VK to leak down over milliseconds. MKC kept sourcing into NS against the small MCOFF, and MB kept sinking from X through its cascode.

When EN falls, MSOFF grounds VSET while VOUT is still at 1.4 V. MCS, a copy of M2 on VSET, then turns fully on and lifts NS. M10 pulls VOUT down, CC drags GP down, N1 rises, and MB holds X low against the weak MXUP.

When EN returns, EAO and VSET restart from 0 V. If VOUT is still charged, MCS holds NS near VOUT and M10 is fully on, while M2, fully on as well, ties X to VOUT, so MPA conducts at VSG = VIN - VOUT. At fast corners and 1.98 V that is several milliamperes. With the clamp taken out of this state, M2 instead drains VOUT into Ib, and at ff_hot the FVF in triode lifts VOUT above VREF so that the EA winds VSET further down.

On the first rise from 0 V, VSET stays near 0 V until EAO passes the follower's threshold. M2 then conducts in reverse from X into the empty VOUT and pulls X to about one VSG above VSET, which turns MPA well on before the FVF can close.

## 3. Fix

The power-down switches MN1OFF, MVKOFF and MVCOFF hold N1, VK and VKC at VSS, and MGPOFF holds GP at VIN, whenever EN is low.

A start hold follows EN. HOLD is set while EN is low and opens the legs of MCS (MCSW) and of the light-load bleed (MBS). A detector MHD, one finger of MCS against half of MCR, tells whether VSET has caught up with VOUT. While HOLD is set and VSET lags, PARK opens M2's leg (MSW) and lifts X to VIN (MXUP), so VOUT keeps its charge and waits for VSET. HOLD is cleared once VSET has caught up and the floor detector MFL (one MPA finger with its gate on VOUT) shows that VOUT is near its final level. PARK is taken from the same detector output as the clear, so no state of VSET can keep the stage parked while HOLD waits.

The detector's inverter has its pull-up cut in power-down and its output held low, so the stage always wakes parked and HOLD cannot clear before MHD has seen VOUT. An earlier form, with the pull-up gated from PB, left HDB low for about 1 us at ss_cold, because PB is slow to come down after EN. The EA then wound up while the stage was parked and the release drew 7 mA.

## 4. Attempts on the restart

Each attempt was run on tb/ap_blink.sp in a copy of the run deck with the inner nodes probed (schematic).

| Attempt | Change | Result |
|---------|--------|--------|
| 1 | HOLD on MCS and MBL only, cleared by MHD and MFL | no crowbar, but at ff_hot HOLD never cleared. The bleed was off, the FVF sat in triode with VOUT at 1.408 V, the EA wound VSET to 0.25 V and MHD never saw it catch up |
| 2 | Bleed switch on ENA instead of HOLD | dip 525 mV at tt (60 ns low), since X sits near VOUT and MFX turns MBL fully on |
| 3 | Three quarters of Ib switched off while HOLD is set | ff_hot still held, VOUT 1.423 V, because less current through MPA lifts the triode level further |
| 4 | PARK on MSW and MXUP while HOLD is set and MFL shows VOUT high | ff_hot cleared, but VOUT parked at 1.25 V below VREF, the EA wound up and VOUT overshot to 1.67 V on release |
| 5 | PARK from HD through the gates' own threshold | ff_hot settled in a band where HD sat between the two gates' thresholds, parked in part and never cleared |
| 6 | PARK and the clear both from HDB, pull-up of HDB from PB | ss_cold woke parked for 1 us, first wake-up 7.0 mA and 1.62 V |
| 7 | As 6, HDB inverter on HD with its pull-up cut in power-down | kept |

A diode-connected floor on X while HOLD is set (10 um at MPA's length, 34 times Ib) was also tried for the first wake-up and changed nothing, since M2 in reverse pulls X far harder than Ib.

## 5. Results

The table below gives the kept design on the AP stage benches at every corner (schematic). ap_off steps EN low from 1 mA, and in its second form releases 5 mA 20 ns before EN falls. ap_blink wakes the stage from 0 V and later takes EN low for 300 ns or 60 ns without load.

| Corner  | off_ua | off_peak_ma | wake_peak_ma | blink_peak_ma 60 / 300 ns | blink_dip_mv 60 / 300 ns |
|---------|--------|-------------|--------------|---------------------------|--------------------------|
| tt      | 0.009  | 0.360       | 2.56         | 0.237 / 0.334             | 73.6 / 10.1              |
| ss_cold | 0.006  | 0.232       | 4.18         | 0.452 / 0.785             | 57.2 / 24.1              |
| ss_hot  | 0.014  | 0.243       | 1.99         | 0.189 / 0.224             | 106.0 / 47.2             |
| ff_hot  | 0.301  | 0.581       | 3.38         | 0.293 / 0.833             | 66.3 / 12.7              |

The rows hold the supply current 2 to 3 us after EN falls to the specification's power-down limit of 5 uA, every supply peak to the 5 mA full load, and the dip after a short EN low to the 150 mV that the specification allows on a load step.

## 6. Open

The first wake-up still charges VOUT faster than the EA slews. M2 in reverse pulls X down before the FVF closes, and the peak reaches 4.18 mA at ss_cold with VOUT briefly at 1.50 V. The clamp is held off through it, so M10 no longer adds a crowbar. A cure would have to keep X up until VOUT reaches one VSG above VSET without slowing the start-up, which stays at 0.80 to 1.32 us.

The detectors add about 9 uA to the quiescent current (MHS 8 uA, MFS2 about 1 uA), and quiescent is 107.1 uA at tt. The overshoot that load_step prints for the datasheet is 277 mV at tt, against 249 mV on the stage before this change in the same run set. MCSW in series with MCS is the likely cause, and the two were not separated.
