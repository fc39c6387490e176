..
   ----------------------------------------------------------------------------
   design_review.rst   faults found in the plan and their fixes
   ----------------------------------------------------------------------------

amaldo design review
====================

1. Findings
-----------

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan, and who worked each case by hand from the kit's
device tables. A second reading of the plan added case S1, which was then
run on the whole circuit. The table below
gives each failing case, its severity, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With VSET one pfet VSG below 1.4 V, an NMOS-input OTA whose inputs sit
       at 1.4 V cannot pull its output that low, so VOUT settles near 1.5 V.
     - high
     - An NMOS source follower between each EA output and VSET (VSETR), so
       the EA works near 1.2 V. M2 has its well at its own source.
     - ea bench (out_margin_mv), rows function_tt, function, accuracy
   * - R2
     - A pfet_01v8 mirror in the EA needs about 1.15 V of VSG at ss_cold,
       which drops the input pair out of saturation.
     - high
     - pfet_01v8_lvt mirror of about 30 um² gate area.
     - ea bench (vds_in_mv at ss_cold), row accuracy
   * - R3
     - Coarse moves after any three equal decisions lock the code into a
       cycle one coarse step wide (15 to 25 mV of ripple at 5 mA), and at
       ff_hot one coarse step exceeds the set current and cuts MPA off.
     - high
     - A reversal takes back the last coarse step and disarms coarse moves
       until 16 equal decisions. The set current is raised to about 1.5 mA
       (N = 100), above the largest coarse step.
     - rows ripple_heavy, startup; controller bench (not built yet)
   * - R4
     - The FVF on 100 pF has almost no phase margin with the natural
       impedance at X, and a resistor low enough to fix it cannot swing X.
     - high
     - Small-signal damping of X, apart from a droop-triggered pull-down of
       X that acts only on large steps.
     - rows fvf_margin, loop_margin, undershoot
   * - R5
     - An RC filter large enough to stop comparator kickback on X slows the
       slew of X and triples the undershoot.
     - high
     - A preamplifier between the pass gates and the latch. Any large RC
       goes on XR only.
     - comparator bench (kickback_mv), row undershoot
   * - R6
     - An NMOS StrongARM sees X near its threshold at ss_cold and decides
       too slowly.
     - medium
     - PMOS-input preamplifier, whose drive is MPA's own VSG.
     - comparator bench (decide_ns at ss_cold)
   * - R7
     - In power-down, X at VIN and VSET at VSS turn M2 and M2R fully on, so
       VOUT follows VIN and the replica draws VIN/RR.
     - high
     - The legs of M2 and M2R and the ground end of RR are opened in
       power-down.
     - row power_down, power_down bench (vout_pd_mv)
   * - R8
     - After a 5 to 0 mA release the array holds VOUT near VIN for 1 to
       2 us.
     - medium
     - An overshoot clamp sized for the array's current holds VOUT after a
       peak of 190 to 235 mV. Still open: VOUT returns within 10 mV in the
       2 us before the next step only at ss_cold, because the code's last
       coarse steps down disturb it (by 20 to 45 mV at ff_hot).
     - load_step bench (overshoot_mv, recovery_us)
   * - R9
     - The stability benches held MPA at its set current only, and missed
       MPA carrying the whole load after a step.
     - medium
     - The loop bench reports the worse of the two states at each load.
     - rows fvf_margin, loop_margin
   * - R10
     - A weak-inversion EA of 1 MHz slews its output to its working level
       in about 3 us, past the start-up limit.
     - medium
     - EA slew of at least 2.5 V/us was planned. The AP loop needs 4 pF of
       C_B, which leaves 1.2 V/us at tt (ea bench), and start-up still
       settles within 1.02 us at every corner.
     - row startup, ea bench (slew_v_per_us)
   * - R11
     - About 42 whole-circuit transients of 4 CPU-minutes each do not fit
       the CI time.
     - medium
     - 2 CPU-minutes per whole-circuit transient, the accuracy bench starts
       at its operating point, CI prints its CPU time.
     - CI log (CPU time line)
   * - S1
     - A 0 to 5 mA step soon after a release finds the EA wound down while
       VOUT sat high, and was expected to exceed 150 mV. The load step had
       only one rising step, from rest.
     - high
     - The overshoot clamp holds VOUT during a release, so EAO falls by
       about 0.11 V and not to its tail node (load_step at tt, run
       once with EAO probed). A step 0.3 us after a
       release dips 117 mV against 95 mV from rest at tt, and at most
       119 mV at any corner.
     - load_step steps 2 us and 0.3 us after a release, project row
       undershoot_release
