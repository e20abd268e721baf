=======================
Tonwell design review
=======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan followed, then
reviews of the first cut, of each changed plan of the pump core and clock
generator, and of the landed design. Each finding below holds a failing
case, its severity, the fix and the test or run that covers it, with what
that run showed. Each figure names its run and whether the pump core was
simulated from its schematic or its extracted layout.

1. Findings on the plan
=======================

The first review found the eight cases in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R1
     - A pump node swings 0.5 to 1.4 V beyond VBB or vss before its
       switch conducts. The junctions clamp and the parasitic vertical NPN
       and PNP, which the MOS models omit, turn pump charge into supply and
       substrate current, so capacity and supply current read optimistic.
     - high
     - Switched wells: each transfer p-well held at the lower of its pump
       node and VBB, each precharge n-well at the higher of its pump node
       and vss.
     - ``junction_forward_mv`` printed by the capacity, supply and
       regulation benches, at most 300 mV.
     - Runs exist. Met on the extracted core with the well junctions in place: 236 mV (capacity, slow), 238 mV (regulation, slow), 221 mV (supply, typical) and 236 mV (clock stop, slow, -1.0 V) in the CI run given in the README; the first-burst, restart and start-up rows of R20 to R23 hold too. The first cut missed with 433, 430 and 315 mV; see R9 and R10 below.
   * - R2
     - A clock gate that passes only rising edges makes every burst two
       transfers and restarts up to 100 ns late, so the fast-corner ripple
       at -1.0 V and 20 uA reaches 70 to 85 mV.
     - high
     - det sampled at every clock edge, one half cycle per enabled edge.
     - ripple row at every corner; clkgen block bench.
     - Run exists. Ripple 34 to 69 mV at the three corners. The clkgen bench gives one half cycle for a burst over one rising or one falling edge at every corner; the restart takes 54.5 to 55.4 ns, over the 50 ns row, and is on signoff/pending.
   * - R3
     - The closed range switch has both ends at vref, so its gate drive is
       1.0 V at any supply. A pfet_01v8 gives 85 to 300 kOhm and -1.0 V
       settles at -0.74 to -0.91 V.
     - high
     - pfet_01v8_lvt with its n-well at vref, under 3 kOhm at slow and
       0 C.
     - ``switch_ohm`` from the detector bench; level_1v0 rows.
     - Run exists. switch_ohm 893 to 1150 Ohm; the -1.0 V level rows are met at every corner.
   * - R4
     - A 6 mV comparator needs large input devices and misses 50 ns at
       1.5 uA.
     - medium
     - 10 mV 3 sigma at the tap, 2 uA, 50 ns on a 0.05 mV/ns tap ramp.
     - ``delay_ns`` from the detector bench; level mismatch and sigma rows.
     - Run exists. Trip sigma at most 10.5 mV (-0.5 V) and 14.3 mV (-1.0 V), and the level goals are met (43.9 and 49.1 mV). delay_ns is 99 to 100 ns against 50 ns, on signoff/pending.
   * - R5
     - Control logic on the ungated clock draws 1.6 to 2 uA, and a rule of
       four det-low samples in a row never fires at 20 uA.
     - medium
     - ready on the first synchronised det low, held; the block's clock
       stopped once ready.
     - logic bench with a 20 uA case; supply row with the logic.
     - The logic bench (Icarus, around the model) has start-up and range
       changes at 1 and 20 uA and no failures. Once ready, the block's
       clock shows no edge. The routed netlist alone draws 70.6 nA
       (typical) and 113.8 nA (fast) with its clock stopped, and 5.0 uA
       while clocked (ctrl bench); its slow figure (630 nA), the static
       leakage of the eight dlygate4sd3_1 hold cells in the kit's ss
       model, stands on signoff/pending. The
       whole-circuit benches run the logic in Icarus through d_cosim,
       because the transistor netlist makes them five times slower, so the
       supply row leaves out its standby current; that item stands on
       signoff/pending.
   * - R6
     - At -0.5 V and 1 uA a ripple cycle lasts 6 to 8 us, so a short
       segment holds less than one whole cycle and its mean is biased.
     - medium
     - One-transfer bursts; each 1 uA segment at least three whole
       cycles; the mean fails below two.
     - Tcl known-answer test ``whole_one_cycle``; regulation rows.
     - Runs exist. The known-answer test of the whole-cycle mean fails a record with one whole cycle. With the first window lengthened to 40 us (R12) the 1 uA windows hold at least 3 and 5 whole cycles, and all four segment means are in band at every corner.
   * - R7
     - A beta multiplier stuck at zero settles at once and passes a
       settling row.
     - medium
     - The startup bench fails when the settled bias current is under half
       its design value, and repeats the figure from the zero state with
       vdd already up.
     - bias_startup row; the planted fault without the start-up branch.
     - Run exists. bias_settle_us is 1.1 to 6.1 us from the ramp and from the zero state. The planted fault that removes the start-up branch turns the bias_startup row from met to failed.
   * - R8
     - At slow the divider draws 1.43 uA at -1.0 V, over the 1.3 uA first
       stated for vref.
     - low
     - vref may supply up to 1.5 uA.
     - ``divider_ua`` from the detector bench.
     - Run exists. divider_ua is at most 1.448 uA (slow).

2. Second review
================

A second reading of the plan raised the two cases in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - S1
     - The well followers are thick-oxide devices, and at slow, -0.5 V,
       a pump node lifted to about +1.04 V meets a PMOS follower whose
       threshold is 1.15 V, so the n-well junction conducts before the
       follower. No row judged the forward bias.
     - high
     - The followers between well and pump node take their gates from two bias stacks between vss and VBB (nbias above VBB for the p-well followers, pbias below vss for the n-well followers), and the followers are wider. A project row holds junction_forward_mv at 300 mV.
     - ``junction_forward_mv`` from the capacity, supply and regulation
       benches.
     - Held for the plan: 310 mV at slow, -0.5 V with fixed follower gates (pump block bench). The bias stacks that followed also failed (R9, R10). The followers now take their gates from boosted nodes in phase with their own pump node, and the junction rows are met (R1).
   * - S2
     - After a range change the synchroniser still holds the det sample
       taken before its clock stopped, so ready rises at once. Going from
       -1.0 V to -0.5 V, det is already low and ready rises about 60 us
       before VBB reaches the new level.
     - high
     - After reset or a range change, det is ignored for a few clocks
       while the synchroniser and detector settle, and ready then needs a
       det high followed by a det low.
     - logic bench cases for both range changes.
     - det is ignored for 150 clocks (15 us, R15). The logic bench has both
       range changes at 1 and 20 uA with the clock stopped, and the
       regulation bench prints ready around its range change (rows
       ``ready_before_range_change`` and ``ready_after_range_change``).
       The planted fault that drops the det-high step is caught by the
       logic bench.

3. Review of the first cut
==========================

The first cut was reviewed by reading its netlists and its regulation
waveforms at typical and fast, and by decks of the pump core and of the
whole circuit. The findings are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R9
     - The worst junction forward bias (381 mV typical, 430 mV fast) was
       a precharge n-well kicked below the substrate on each falling pump
       edge, before its hold device conducted, while the n-well follower
       on its fixed bias conducted too.
     - high
     - The n-well follower takes its gate from a boosted node (wg) that
       turns it off before its pump node falls; the pump edges take about
       1 ns from split gate drives; small kick capacitors from each well to
       its pump node; the well junctions are simulated.
     - ``junction_forward_mv`` of the capacity, supply and regulation
       benches, and of the crossed-corner capacity runs.
     - Met on the extracted core; the figures are in the README's results
       and in the design notes, section 3.
   * - R10
     - Followers on fixed bias stacks conducted both ways: 24.7 uA went
       back into VBB held at -1.46 V; after a 20 us clock stop the first
       edges lifted a pump node 452 mV over its n-well at fast.
     - high
     - Each follower gate is driven in phase with its own pump node: fol
       (p-well follower) high from step 2 to step 7, wg (n-well follower)
       low from step 7 to step 2. The bias stacks are removed.
     - The current through the p-well hold devices into VBB, from
       ``signoff sim --schematic`` of the capacity deck with device probes
       added (a copy outside the project); the clockstop bench as the row
       ``junction_forward_clockstop``.
     - 1.45 uA per half, 2.9 uA of the 59.9 uA delivered at -1.0 V,
       typical; 2.7 uA of 21.3 uA at -1.46 V (first cut 24.7 uA). Most of
       it is the charge of the p-well kick capacitor at step 7 and the late
       fall of fol (C4, C5 below). Clock stop: at most 219 mV (fast).
       Since R20 fol is gone and each p-well follows a self-timed LVT pair;
       the back current was not measured on it, and the item stands on
       signoff/pending.
   * - R11
     - The schematic carried no well junctions.
     - high
     - spice/wells.spice holds the p-well to deep n-well, substrate to
       n-well and substrate to deep n-well junctions with the areas and
       perimeters that layout/pump_core.tcl prints. Magic's extraction
       gives the n-wells and deep n-well their area capacitance, so the
       junction file keeps only their sidewall part; the p-well to deep
       n-well junction keeps both.
     - Every bench that holds the pump core; the wells bench as the row
       ``well_charge_balance``.
     - pump_well_capacitance has left signoff/pending. The kit's p-well
       model itself failed the charge balance (277 nA against a 90 fF
       capacitor's 8.8 nA), so the file holds copies with rs = 0.
   * - R12
     - The first 1 uA regulation window held 2 whole cycles at fast.
     - medium
     - The window is 40 us (from 28 us); the run is 92 us.
     - Rows ``segment_cycles_0v5`` and ``segment_cycles_1v0``, at least
       three.
     - 3 whole cycles in the first window, 5 in the last, at fast.
   * - R13
     - The planted start-up fault reran the whole-circuit start-up bench
       at three corners, 593 s of CI.
     - medium
     - A bias bench of the bias cell into the comparator, with its own row
       ``bias_alone_startup``; the fault aims at that row.
     - The fault check of ``signoff run signoff/tonwell.toml``.
     - The fault turns the row from met to failed; its reruns take
       seconds.
   * - R14
     - Current efficiency at -1.0 V and 20 uA was 49 to 66%.
     - medium
     - The clk3 and clk4 output devices no longer conduct together (split
       gate drives), and the followers no longer return charge at a
       static rate.
     - ``idd_1v0_20ua_ua`` of the regulation bench; ``idd_ua`` of the
       capacity bench.
     - 32.33 uA at -1.0 V and 20 uA, typical (62%); 33.5 uA at fast
       (60%), against 30.1 and 40.4 uA in the first cut.
   * - R15
     - After a range change the divider's compensation capacitors hold
       the old ratio for a time constant of about 2.3 us, so det read a
       few clocks after the change comes from a tap that is still moving.
     - medium
     - The control logic ignores det for 150 clocks (15 us) after reset or
       a range change. The model bench measured the time constant after a
       change to the -0.5 V range at 1.9 us (slow) to 3.6 us (fast), so
       the wait is four time constants at the slowest corner. A change to
       the -1.0 V range settles at once.
     - The logic bench, whose model carries the divider's measured
       settling (row ``logic_bench``); the regulation bench's ready
       figures (row ``ready_after_range_change``).
     - No failures in the logic bench. ready rises 15.6 to 17.2 us after
       the regulation bench's range change (fast to slow).
   * - R16
     - The pump's output curve is concave, not the ideal line: at 1.5 V,
       typical, 67.6 uA at -0.2 V and 8.6 uA at -1.3 V on the first cut.
     - medium
     - The model interpolates the pump current measured at six held VBB
       levels from -0.2 to -1.3 V at its own corner, and the datasheet
       shows the curve at three corners. The transfer was not lengthened.
     - The model bench (row ``model_agreement``); the capacity curve of
       the datasheet.
     - The model's mean level agrees with the transistors within 2.9 mV
       (typical), 2.3 mV (slow) and 1.0 mV (fast) at -1.0 V and 20 uA.
   * - R17
     - With the bench clock stopped, the divider current flows into VBB
       once the leakage falls away near ground, and VBB rises above it.
     - medium
     - None in this release. The datasheet states the behaviour with its
       figures. A clamp from VBB to ground is an NMOS with its source at
       VBB, which stays off only with its gate at or below VBB, so it needs
       a gate driver that swings down to VBB from a negative level shifter
       in the deep n-well, and a detector of the missing clock that runs
       without the clock. A divider that sleeps needs the same detector.
       Both are new blocks with their own review, and the specification's
       rows hold only with the clock running.
     - The clock-absent record (records/records.toml, bench clockabsent).
     - From -1.0 V with a 1 uA leakage, VBB crosses ground 114 us after
       the clock stops and stands at +0.68 V after 500 us (typical,
       transistors with the control logic); with no leakage it crosses
       at 237 us.

4. Review of the changed pump core
==================================

The changed pump core (boosted follower gates, kick capacitors, split
gate drives and four follower clocks) was reviewed before it was drawn, by
a reviewer who had only the specification and the changed plan and who
ran small decks of its own with ideal phase sources. The findings are given
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - The kit's p-well to deep n-well model does not conserve charge in
       a transient: 240 um2 under a 1 V, 10 MHz square wave leaked -35 fC a
       cycle with trapezoidal integration and +20 fC with gear, and the
       capacity bench read 57 to 103 uA with the integrator.
     - high
     - Copies of the well junction models with rs = 0 (done before the
       review reached the plan's figures).
     - The wells bench, row ``well_charge_balance``, at every corner.
     - Met; every figure of this release uses the copies.
   * - C2
     - The long-L turn-on devices of the clock generator starve at low
       supply: at 1.0 V the clk3 gate drive never reaches the threshold.
     - medium
     - Three fixes were tried: res_high_po ramps (runt phases and
       overlaps at typical), LVT turn-on devices (the 1.0 V run works but
       the junctions reach 479 to 521 mV at fast, -0.5 V), and a shorter
       clk1/clk2 pull-up (the 1.0 V run still fails, and 521 mV at fast).
     - lowsupply bench at 1.2 V (binding) and 1.0 V (stretch).
     - The 1.2 V row is met (-0.4953 V, extracted core). At 1.0 V
       ngspice stops with its time step too small; the stretch row is on
       signoff/pending.
   * - C3
     - The substrate to n-well model is not in the kit's combined
       library that the simulations load.
     - low
     - spice/wells.spice holds its own card with the kit's parameters.
       The corner multipliers of its sidewall capacitance (1.04 at ss,
       0.94 at ff) are not applied.
     - Every bench that holds the pump core loads the file.
     - Closed.
   * - C4
     - The first inverter of clk5 has a weak pull-up, so fol falls 0.17
       to 0.36 ns after its pump node starts to rise at step 7, and the
       p-well follower and hold device conduct together (about 55 fC a
       half cycle).
     - low
     - A NAND and NOR with a fast path from c3x was tried together with
       the LVT turn-on devices of C2; it was not kept.
     - The back current of R10.
     - fol is gone since R20; the back current of the self-timed pair is
       not measured and stands on signoff/pending.
   * - C5
     - The kick capacitors help on one edge and hurt on the other; the
       review's decks found 258 mV with them and 252 mV without.
     - low
     - Kept: without the p-well capacitor the p-well lagged its pump node
       by 456 mV at fast, -0.5 V (capacity bench); 7 um overshot to
       425 mV over VBB at step 7; 4.5 um keeps both edges under 230 mV.
     - Capacity, supply, regulation and crossed-corner runs.
     - Met; the capacitor costs about 1 uA of the R10 back current.
   * - C6
     - From the zero state the first edges lift fol, wg and gate to about
       +1.1 V at slow, forward-biasing the clamp p+ into its n-well at vss.
     - low
     - Not fixed in that release; fixed with R22 (parked drivers, LVT
       clamp pairs and start clamps).
     - Start-up bench, row ``junction_forward_startup`` from the moment
       vdd passes 1.2 V; first-burst bench.
     - See R22 and R23.

5. Release review of the landed design
======================================

The landed design was reviewed by reading its netlists and by short runs
of the pump core with its clock generator, of the detector and of the
control logic, at the locked corners and at the crossed corners. The rows
below are the findings on the clock generator and the pump core, each with
the bench that now covers it. Figures named CI come from the sign-off
run given in the README (extracted core); the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - R18
     - At fast the clk1 and clk2 pre-driver nodes were kicked to 2.52 V
       and -0.46 V on every cycle, so the thin-oxide output devices saw
       2.52 V.
     - high
     - The pre-driver pull-up is an always-on 0.42/3 PMOS limiter in
       series with a minimum-length switch, with a 0.6/1 PMOS load on the
       node (gate_driver). MOS capacitors hold the floating inner nodes of
       the series stacks within their rails.
     - Stress bench, rows ``thin_oxide_max`` (at most 1.98 V) and
       ``thick_oxide_max`` (at most 5.5 V), every corner. The planted
       fault kicking_predriver.patch brings back the old pre-driver.
     - Stress bench (CI, extracted core): 1.830 V slow and 1.969 V typical,
       within the row's 1.98 V but over the specification's 1.8 V; 2.165 V
       fast, missed and out of reach, because the fast supply is the rating
       itself (three records in out_of_reach/). The
       pre-driver node is not among the eight worst pairs at any corner.
       With the planted fault the row reads 2.095 V at slow and 2.300 V at
       typical, worst at the pre-driver node.
   * - R19
     - clk3 and clk4 floated in the split-drive dead time while the
       follower clocks rose, and were carried 0.18 V over vdd.
     - medium
     - Each output device of the pump driver has its own gate node, held
       until the other device conducts (pump_driver), so the output is
       never left floating.
     - Stress bench, as R18.
     - Stress bench (CI): thick-oxide devices 2.53 to 3.09 V; no output
       device of a pump driver is among the eight worst thin-oxide pairs at
       any corner. The driver's kill node needed a capacitor of its own
       (design notes, "Pump driver kill node below vss").
   * - R20
     - After a 20 us clock stop with VBB drifted to +20 mV the p-well
       follower had no drive, and the p-well stood 386 to 470 mV above its
       pump node at the restart.
     - high
     - Each p-well is switched by a self-timed pair of LVT NMOS: the
       follower has its gate at VBB and the hold device its gate on the
       pump node, so the follower conducts a threshold below VBB at any
       level, VBB near ground included.
     - Whole-circuit restart bench from VBB at +20 mV, row
       ``junction_forward_restartwhole``, every corner.
     - 239 to 275 mV at every corner (CI, extracted core), against 386 to
       470 mV before; the worst is the n-well at the first rise (P1).
   * - R21
     - Half cycles were started and reversed within a few nanoseconds
       when det moved near a clock edge (5 ns maximum step).
     - high
     - Settled as numerical. The sampler resolves det within 1.6 ns and no
       holding latch switches with its enable off. The regulation bench at
       fast gave the same figures at a 5 ns and at a 0.5 ns maximum step
       (levels within 2.7 mV, ripple 48.0 against 47.9 mV, junctions
       234 mV both), so the whole-circuit benches keep 5 ns.
     - Edge-sweep bench: det's rising and falling edges across a rising
       and a falling clock edge, 128 placements a corner, rows
       ``shortest_phase`` (at least 20 ns) and ``reversed_half_cycles``
       (0).
     - Edge sweep (CI): shortest phase 20.95 ns at slow, 23.43 ns at
       typical; no half cycle reversed at any corner.
   * - R22
     - From the idle zero state, and after a long clock stop, the first
       edges lifted the boosted nodes about 1.1 V above vss and forward
       biased the clamp p+ with up to 0.5 mA.
     - high
     - The clock generator parks with every boosted-node driver high, so
       the first edge a boosted node sees is a falling one; the clamp
       pairs and start clamps are LVT PMOS. The first step after a stop is
       a transfer.
     - First-burst bench from the idle zero state, restart bench from
       the long-stop state at -0.5 and -1.0 V, rows
       ``junction_forward_firstburst`` and ``junction_forward_restart``,
       every corner; ``make longstop`` records the 300 ms stop at fast.
     - First burst 231 to 260 mV and restart 217 to 236 mV at every corner
       and both levels (CI, extracted core). The 300 ms record at fast ends
       with both pump nodes at -0.997 V and every boosted node at 0 V, and
       restarts at 222 mV.
   * - R23
     - During a 10 us supply ramp at slow the pump junctions stood 457 to
       521 mV forward while vdd was under about 1 V.
     - low
     - None in the circuit. The row holds once vdd has passed 1.2 V.
     - Start-up bench, row ``junction_forward_startup`` from the moment
       vdd passes 1.2 V, every corner.
     - 217 to 238 mV at every corner (CI, extracted core).
   * - R28
     - With the pump free-running below -1.4 V the p-well rose 444 to
       519 mV above VBB at the falling edge, because fol turned on while
       the pump node was still above VBB.
     - low
     - The self-timed p-well pair of R20; the follower turns on a
       threshold below VBB at every level, and fol is gone.
     - Open-circuit bench at 1.8 V, row
       ``junction_forward_opencircuit``, typical.
     - 218 mV (CI, extracted core); VBB settles at -1.615 V (0.897 VDD).
       At 1.2 V the open-circuit level is 0.851 VDD (open-circuit bench at
       vdd 1.2 V, typical), against 0.855 VDD before.
   * - E1
     - cells/clkgen.sch was one flat sheet of 184 devices with no wires.
     - medium
     - Eight leaf schematics (clk_schmitt, clk_edges, det_sampler,
       phase_toggle, phase_xor, gap_delay, gate_driver, pump_driver)
       assembled in spice/clkgen.spice; every repair above was made once,
       in its leaf.
     - ``make clkgen-split`` (doc/records/clkgen_split.txt).
     - Netgen matched the split against the flat netlist before any
       resize: 184 devices and 96 nets, uniquely.
   * - D1
     - Documents called thin-oxide met at typical and slow, and the slow
       logic standby integration ringing.
     - low
     - State 1.8 V exceeded at every corner; standby is hold-cell leakage.
     - None; documents only.
     - README, datasheet, pending restated.

6. Review of the parked sequence
================================

The parked sequence of the clock generator (each clock edge runs one half
cycle, and the generator parks with every boosted-node driver high) was
given, with the specification alone, to a reviewer before it was built.
The findings are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C7
     - A half cycle now holds a fixed precharge Tpre inside it. With the
       RC stage at its slow end and the logic at its fast end (the crossed
       corners), the precharge of 4 pF could be cut short, or a half
       cycle could outlast half a 10 MHz period and lose capacity.
     - medium
     - Tpre set by a 60 um res_high_po stage with a Schmitt tap, long
       enough to precharge at slow, with step 3 to step 6 well within
       50 ns at fast.
     - Capacity bench at slow, 0 and 70 C; edge-sweep bench, row
       ``shortest_phase``.
     - Capacity 35.41 uA at slow and 70 C against 25 uA (CI) and 36.26 to
       71.81 uA at the crossed corners (make crossed); shortest phase
       20.95 ns at slow (CI); precharge 21.7 to 24.0 ns at slow and 27.4 to
       28.0 ns at fast (design notes). The least phase gap is 1.70 ns at
       tt with low passives, under the plan's 2 ns; no row judges it.
   * - C8
     - The parked drivers follow vdd, so a supply ramp lifts each parked
       boosted node through its MIM above vss, forward-biasing its clamp
       p+ before the thick-oxide clamps open.
     - high
     - Clamp pairs, gate start clamps and new wg start clamps as LVT
       PMOS, which open at about 0.4 V and see at most 0.93 VDD.
     - Start-up bench, row ``junction_forward_startup``.
     - 217 to 238 mV from vdd 1.2 V at every corner (CI).
   * - C9
     - A parked pump node low at -0.95 VDD faces a transfer switch that
       its twin still holds on, so part of its charge leaks into VBB
       during the stop, and a restart bench that starts both pump nodes
       at an assumed state could miss the state a real stop leaves.
     - medium
     - The plan states the parked state as it is (pump_a at VBB, pump_b
       below it), and the restart bench starts from the state that the
       300 ms record ends with: pump nodes and p-wells at the held VBB,
       boosted nodes at 0 V.
     - Restart bench at -0.5 and -1.0 V; ``make longstop``
       (doc/records/longstop_fast.txt).
     - 217 to 236 mV at every corner and both levels (CI); the 300 ms
       record at fast restarts at 222 mV.
   * - C10
     - The plan gave no decode of the follower clocks clk5 to clk8 from
       the four taps of the parked sequence, so the edge at which fol and
       wg move against their own pump node was not defined.
     - low
     - fol and clk5/clk6 are gone with the self-timed p-well pair; clk7
       and clk8 come from the pump driver, in phase with clk3 and clk4.
     - Stress, first-burst and restart benches.
     - Closed with the redesign; no fol node is left to drive.

7. Review of the redesigned pump core
=====================================

The redesigned pump core (self-timed LVT p-well pairs, thick-oxide n-well
followers gated by wg with LVT hold devices, LVT clamp pairs and start
clamps, kick capacitors of 3 and 8.5 um) was given, with the
specification alone, to a reviewer before the drawn core was finished.
The reviewer ran small decks of one half with ideal edges and assumed
sizes where the plan gave none. The findings are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - P1
     - The plan gives no timing of clk7 and clk8 against clk3 and clk4.
       With wg 2 to 4 ns early the follower and hold device conduct
       together and the LVT p-well pair sees 2.00 to 2.24 V (ff); with
       wg 1 to 4 ns late on the falling edge the n-well is dragged 354 mV
       below the substrate and each packet loses 9 to 88%; late at a first
       burst, 328 to 365 mV (ss).
     - high
     - wg is driven by the pump driver of its own pump node, from the same
       gate nodes as the output stage, so its fall follows the output rise
       and its rise the output fall. A skew sweep of the wg edge was not
       built.
     - Stress, first-burst, restart, whole-circuit restart and
       capacity benches at every corner, with the real edges.
     - Met at every corner: first burst 231 to 260 mV, whole-circuit
       restart 239 to 275 mV (CI). The worst, 275 mV at fast, is the n-well
       behind its pump node at the first rise from +20 mV, because wg falls
       about 0.5 ns after the node starts to rise, so the margin is 25 mV.
       The skew sweep stands on signoff/pending.
   * - P2
     - During a 10 us supply ramp the deep n-well lifts each p-well by
       about 0.5 V through its capacitance (12 nA), with the LVT pair off,
       until the p-well's n+ junctions conduct.
     - high
     - None; the case is R23 of the release review, at nanoamps while vdd
       is under the followers' threshold. Tying the deep n-well to vss
       would remove it and is left for a later change of the core.
     - Start-up bench, row ``junction_forward_startup`` from the moment
       vdd passes 1.2 V.
     - 217 to 238 mV once vdd has passed 1.2 V (CI); below it the row is
       not judged.
   * - P3
     - Each kick capacitor helps one edge and hurts the other, and the
       plan sizes them without the well capacitance that they divide
       with. With a larger p-well the falling-edge figure reached 377 mV.
     - medium
     - The kick capacitors are set against the extracted wells. The
       extracted p-well carries Magic's well overlap capacitance on top of
       the junction model, and the p-well kick capacitor went from 3 to
       4.5 um (design notes, "P-well kick lost in the extraction").
     - First-burst, restart, whole-circuit restart and start-up benches on
       the extracted core, every corner.
     - First burst 231 to 260 mV, restart 217 to 236 mV, whole-circuit
       restart 239 to 275 mV, start-up 217 to 238 mV (CI, extracted core).
   * - P4
     - The start clamps carry C dV/dt of their boosted node during the
       ramp; a 1 um LVT diode needs 335 mV for 79 nA at ss, 0 C.
     - medium
     - None; the clamp pairs share the current, and the start-up bench
       reads the boosted nodes within the junction row once vdd has passed
       1.2 V. A faster ramp raises the current in proportion, so the
       datasheet states the 10 us ramp.
     - Start-up bench, row ``junction_forward_startup``.
     - 217 to 238 mV (CI); the worst pair is a p-well at slow and an
       n-well at typical and fast, not a boosted node.
   * - P5
     - Parked after step 6, pump_b is not held at -0.95 VDD: its transfer
       switch has its gate on pump_a at VBB, so it empties into VBB within
       about 9 ns (as C9).
     - low
     - The parked state is stated as pump nodes at or below VBB, and the
       restart bench starts from the state that the 300 ms record ends
       with.
     - Restart bench; ``make longstop``.
     - 217 to 236 mV (CI).
   * - P6
     - Nothing holds VBB at or below +20 mV while the clock is stopped;
       the divider pushes 0.4 to 0.75 uA into it.
     - low
     - None in this core; the clamp of R17 belongs to the control logic
       and the release.
     - The whole-circuit restart bench starts from VBB at +20 mV, the
       state after a 20 us stop.
     - Open with R17.

8. Layout matching
==================

The plan asks for the two halves of the pump core to be symmetric. The
script draws half A with one procedure and half B with the same procedure
with x mirrored about the centre line, from one set of size variables, so
every device, well, capacitor and route of half B is the mirror image of
its twin in half A. Nets that cross between the halves (the cross-coupled
gates of the transfer switches and the three clamp pairs) cannot be their
own mirror images, so a separate procedure draws those crossings on two
metal 3 levels; a KLayout XOR of the mirrored left half against the right
half showed differences only there. The two transfer p-wells share one
deep n-well and are separated by a 2 um n-well strip, with their taps
1.2 um clear of it. The planted fault that leaves the strip out joins the
p-wells, and LVS catches it.
