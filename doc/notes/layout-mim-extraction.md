# layout-mim-extraction: wiring capacitance across MIM plates

## 1. Symptom

The extracted EAO carries 200 fF of wiring capacitance to VSS, far more than its routing explains.

## 2. Cause

Magic reports a parasitic capacitor between the two plates of every kit MIM unit, beside the device itself: 45 fF for a lone 22.5 um unit of cap_mim_m3_1 drawn by the generator, whose model gives about 1.03 pF. The four C_B units account for most of the 200 fF. The same holds for every MIM in the core, so the extracted C_B, C_Br, CVR, CDR, Cd, C1, CC and CN are each about 4% larger than drawn.

## 3. Consequence

Nothing is changed, since signoff simulates this extraction. The extra capacitance adds about 4% to C_B and moves the dominant pole of the AP loop down by the same share.
