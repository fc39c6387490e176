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

2. Review of the first circuit
------------------------------

The first circuit met every locked row on the schematic. It was then run
through load steps at the four corners with its inner nodes probed, and the
cases below were found in states that no row visited. The table gives each
case, the fix and the run that now covers it. Figures are schematic unless
the covering run says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A 0 to 5 mA step 2 us after EN rises found the droop boost unarmed
       (N1 at 0 V) and undershot 751 mV at ss_cold and 166 mV at tt.
     - high
     - Both detector resistors shortened to time constants of about 35 ns,
       and the sink of PB gated from GN, so the soft start's ramp no longer
       holds the detector gates off for microseconds.
     - wake bench, project row undershoot_wake (at most 150 mV, every
       corner)
   * - V2
     - A step 0.3 us after a release set off a growing 45 MHz burst of
       95 mVpp while the clamp let go. The loop bench analysed only states
       where the boost and the clamp rest.
     - high
     - A new clamp: M10 driven by C1 from VOUT and by the detector MCS,
       with a follower holding NS below M10's threshold at rest, so the
       clamp has no high-impedance integrator beside the FVF. The loop
       bench holds the boost engaged and the clamp conducting.
     - rows ring and ring_wake (at most 10 mVpp), fvf_margin (clamp state
       included), boost_margin (pending at 17.4 deg at ff_hot, 5 mA)
   * - V3
     - A coarse register that powered up as 0000111100000000 never
       drained, holding four units on at no load.
     - high
     - Each register is read as the thermometer code of its lowest run of
       ones, so any pattern drains at the first gated edge.
     - tests/ctrl_random_tb.sv from 200 seeded random states (unit tests,
       CI), with a planted raw register that must fail
   * - V4
     - MCS tripped with mismatch. Two of 20 samples at ff_hot drew 1.6 and
       1.8 mA at no load.
     - high
     - MCS W 4, L 0.18 against a 16 uA sink, 2.3 to 3.8 times its rest
       current, as part of the new clamp of V2.
     - ap_rest bench, rows clamp_rest and analog_rest (20 samples at tt
       and ff_hot)
   * - V5
     - After a release the code unwound over 2 us, and its last coarse
       steps moved VOUT by 45 to 49 mV.
     - medium
     - ldo_cutoff flags MPA below about 6% of its set current, and the
       controller then clears the array at once and re-arms coarse moves.
     - cutoff bench (rows cutoff_share, cutoff_delay), rows settle and
       settle_wake (at most 25 mV)
   * - V6
     - At 1.62 V MPA, sized for 0.35 V of VSD, could not carry the step,
       and VOUT sat 35 mV low for up to 1 us.
     - medium
     - MPA sized at VSD 0.22 V: 170 fingers of 2 um at L 0.25, N = 170,
       RR lengthened so that the set current stays near 1.5 mA.
     - rows settle, settle_wake, undershoot
   * - V7
     - Coarse units switched in under 1 ns and each coarse step bumped
       VOUT by 33 to 56 mV.
     - medium
     - S-shaped coarse ramps of 100 to 250 ns from starved drivers while
       the controller raises slow, and the decisions taken during a ramp
       are dropped. Carries and borrows stay fast.
     - array bench (rows coarse_ramp_on, coarse_ramp_off, carry_fast,
       borrow_fast), rows ring and ring_wake
   * - V8
     - The comparator bench set its inputs near 0.67 to 1.43 V while X
       sits at 0.37 to 0.98 V in the circuit.
     - medium
     - The bench sets its input level from a finger of MPR's shape at the
       set-current density, servoed on the bench.
     - comparator bench (rows comparator_decision, comparator_kickback,
       comparator_offset)
   * - V9
     - C_B and Cd exceeded the 30 um side of the kit's MIM generator.
     - medium
     - C_B is four and Cd ten MIM units of 22.5 um.
     - core layout (drc, lvs), rows loop_margin and fvf_margin
   * - V10
     - Wire loads on N1 and X were light, and load_step read MPA and MPR
       by device names that an extracted netlist renumbers, giving 0.
     - medium
     - Wire loads taken from the first extraction until the core was
       drawn. Benches read nets, and the loop bench stops when its probe
       inside the core reads a value it cannot have.
     - every row on the extracted core (signoff/core.toml and
       signoff/amaldo.toml)
   * - V11
     - loop and replica_loop fed the core from ideal bias sources.
     - medium
     - Both benches take nbias and pbias from ldo_bias.
     - rows loop_margin, fvf_margin, replica_margin

3. Review of the repaired circuit
---------------------------------

The repaired AP stage, controller and array were handed, with the
specification and the architecture, to a reviewer who tried to break them
on the schematic before the core was drawn. A later run of the whole
circuit with the core extracted added cases L1 to L7. The table below gives each
case, the fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Benches still instantiated ldo_array with its old ports and
       stopped with an ngspice error.
     - medium
     - Every bench passes the array's slow and cutoff ports.
     - every row that these benches carry
   * - B2
     - After EN fell from 1 mA the supply current decayed over
       milliseconds (399 uA 1 us after, 9.1 uA at 50 us at tt), because
       VKC, VK and N1 had no power-down level.
     - medium
     - Switches hold N1, VK and VKC at VSS and GP at VIN while EN is low.
     - ap_off bench, project row off_current (at most 5 uA, 2 to 3 us
       after EN falls)
   * - B3
     - EN falling just after a 5 mA release drew 8.9 mA from VIN for
       about 100 ns, with MPA and M10 both on.
     - medium
     - A start hold, set while EN is low, opens the leg of the clamp's
       detector MCS, so M10 cannot fire while VSET is grounded.
     - ap_off bench, project row off_peak (at most 5 mA)
   * - B4
     - EN low for 60 or 300 ns and high again crowbarred 13 to 17 mA for
       about 0.6 us and dipped VOUT by up to 290 mV.
     - medium
     - While the hold is set and VSET lags VOUT, M2's leg opens and X is
       lifted to VIN (park), so VOUT keeps its charge until VSET has
       caught up.
     - ap_blink bench, project rows blink_peak (at most 5 mA) and
       blink_dip (at most 150 mV)
   * - B5
     - The first wake-up charged VOUT as an inrush, MPA and M10 each up to
       5 mA at tt.
     - low
     - The same hold keeps the clamp off through the first rise. M2 still
       conducts in reverse into the empty VOUT, so the wake-up is not a
       pure soft start (4.2 mA peak at ss_cold).
     - ap_blink bench, project row wake_inrush (at most 5 mA)
   * - B6
     - A coarse move with the coarse register empty emptied a full fine
       register, dropping 15 fine units in one edge.
     - medium
     - A coarse move at a full or empty coarse register steps the fine
       code by one.
     - tests/ctrl_random_tb.sv (fine code moves by one unit at most
       while the coarse register holds)
   * - B7
     - A supply step of 0.36 V in 10 ns at ss_hot and 5 mA dipped VOUT to
       0.973 V and lifted it to 1.682 V.
     - low
     - None beyond the damping capacitor's plates on VIN. The step now
       gives 1.271 to 1.659 V at ss_hot (ap_supply bench, schematic). No
       row of the specification sets a limit for it.
     - ap_supply bench, figures only
   * - L1
     - A partial release (5 to 3.4 mA or to 2.5 mA) trips the cut-off
       flag, which clears the whole array, so MPA then takes the remaining
       load as a step: dips of 55 to 105 mV after a fall of the load
       (core extracted, ss_hot).
     - low
     - Open. Every dip stays within the 150 mV undershoot bound. A
       proportional unwind is described in the note on partial releases.
     - run once outside CI, recorded in the note
   * - L2
     - The loop bench's operating points could land in the start hold's
       held state, where the EA is held and the AP loop is open: 19 of
       the CI run's loop runs gave no margin, and the planted fault
       cd_on_x went uncaught (doc/notes/loop-bench-hold-latch.md).
     - medium
     - The bench ties HOLD to VSS and HOLDB to VIN through 1 kohm, which
       carry no current after start-up, and stops if HOLD reads high.
     - loop bench, rows loop_margin, fvf_margin, boost_margin, their
       mismatch rows and core_fvf_margin
   * - L3
     - A 5 mA step while HOLD is still set, 0.44 us after EN returns
       from 60 ns low, meets the stage parked and takes VOUT to 3.5 mV
       (tt, core extracted).
     - low
     - None in the circuit: HOLD clears about 1 us after the return,
       inside the start-up time, and a step 2 us after the return dips
       VOUT to 1261 mV. The datasheet must bar a load before the
       start-up time after every rise of EN
       (doc/notes/ap-hold-high-vout.md).
     - run once outside CI at tt only, recorded in the note
   * - L4
     - A 5 mA step 2 us after EN returns from 60 ns low took VOUT to
       25 mV at ss_cold and 780 mV at ss_hot (core extracted): PB and GP
       came down from VIN on a 0.5 uA sink, so the droop boost was not
       re-armed (doc/notes/ap-blink-rearm.md).
     - high
     - The local PMOS bias runs at 2 uA from NBIAS, MBN and MBP four
       times wider, so that PB settles 1.4 us after the return at
       ss_cold. The sink was first left gated from GN, which a release
       then opened and fired the boost in the overshoot (157 mV of
       undershoot on the next step at ff_hot).
     - ap_blink bench, project row blink_step (at most 150 mV, every
       corner, after 60 ns and 300 ns low)
   * - L5
     - The loop bench's boost state took the detector gates' resistance
       from a 10 nA probe whose shift lay within the solver's tolerance;
       with the stiffer PB it put GP 59 mV below rest in place of 15 mV.
     - medium
     - The currents come from the gates' 2 by 2 resistance matrix with
       two corrections, and the shifts are printed and checked.
     - loop bench, row boost_margin
   * - L6
     - At ss, -40 C, 1.98 V a carry moved 2.4 fine steps, so a 5 mA dither
       across a coarse boundary gave 14.9 mVpp of ripple.
     - high
     - Coarse units of sixteen fine fingers
       (doc/notes/array-carry-step.md).
     - array rows code_step_low and code_step_high, dither rows
       ripple_dither and ripple_sweep
   * - L7
     - At ss_cold some mismatch samples stayed in a 57 MHz cycle after a
       5 to 1 mA release, X overrunning MPA's cut-off and the boost firing.
     - high
     - None yet. Five recorded attempts
       (doc/notes/ap-light-load-limit-cycle.md).
     - release row accuracy_release, pending
