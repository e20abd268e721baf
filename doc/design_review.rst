=======================
Tonwell design review
=======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. A second review of the plan followed. Each
finding below holds a failing case, its severity, the fix and the test or
run that covers it, with what that run showed. Figures are from the
schematic, in the runs named.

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
     - Run exists. Missed: 433 mV (capacity, fast), 430 mV (regulation, fast) and 315 mV (supply, typical), where precharge n-wells fall below the substrate at -1.0 V. The schematic has no well capacitance; with an estimate of it a pump block bench gave up to 566 mV at -0.5 V. Open on signoff/pending.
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
     - Not built yet: the control logic is on signoff/pending.
   * - R6
     - At -0.5 V and 1 uA a ripple cycle lasts 6 to 8 us, so a short
       segment holds less than one whole cycle and its mean is biased.
     - medium
     - One-transfer bursts; each 1 uA segment at least three whole
       cycles; the mean fails below two.
     - Tcl known-answer test ``whole_one_cycle``; regulation rows.
     - Runs exist. The known-answer test of the whole-cycle mean fails a record with one whole cycle. The 1 uA segments held 4 to 22 whole cycles, except the first segment at fast, which held 2 (listed on signoff/pending). All four segment means are in band at every corner.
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
     - Held for the plan: 310 mV at slow, -0.5 V with fixed follower gates (pump block bench). With the fix the pump node rises at most 229 mV above its n-well at -0.5 V (supply bench, typical), but the n-well followers now pull their wells below the substrate (315 mV at -0.5 V, up to 433 mV at -1.0 V and fast), and with the well-capacitance estimate the block bench reaches 481 to 566 mV at -0.5 V. Still open, listed on signoff/pending.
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
     - Not built yet: the rule is in the control logic's description and
       the case is on signoff/pending.
