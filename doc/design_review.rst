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
     - R1_RESULT
   * - R2
     - A clock gate that passes only rising edges makes every burst two
       transfers and restarts up to 100 ns late, so the fast-corner ripple
       at -1.0 V and 20 uA reaches 70 to 85 mV.
     - high
     - det sampled at every clock edge, one half cycle per enabled edge.
     - ripple row at every corner; clkgen block bench.
     - R2_RESULT
   * - R3
     - The closed range switch has both ends at vref, so its gate drive is
       1.0 V at any supply. A pfet_01v8 gives 85 to 300 kOhm and -1.0 V
       settles at -0.74 to -0.91 V.
     - high
     - pfet_01v8_lvt with its n-well at vref, under 3 kOhm at slow and
       0 C.
     - ``switch_ohm`` from the detector bench; level_1v0 rows.
     - R3_RESULT
   * - R4
     - A 6 mV comparator needs large input devices and misses 50 ns at
       1.5 uA.
     - medium
     - 10 mV 3 sigma at the tap, 2 uA, 50 ns on a 0.05 mV/ns tap ramp.
     - ``delay_ns`` from the detector bench; level mismatch and sigma rows.
     - R4_RESULT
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
     - R6_RESULT
   * - R7
     - A beta multiplier stuck at zero settles at once and passes a
       settling row.
     - medium
     - The startup bench fails when the settled bias current is under half
       its design value, and repeats the figure from the zero state with
       vdd already up.
     - bias_startup row; the planted fault without the start-up branch.
     - R7_RESULT
   * - R8
     - At slow the divider draws 1.43 uA at -1.0 V, over the 1.3 uA first
       stated for vref.
     - low
     - vref may supply up to 1.5 uA.
     - ``divider_ua`` from the detector bench.
     - R8_RESULT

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
     - S1_FIX
     - ``junction_forward_mv`` from the capacity, supply and regulation
       benches.
     - S1_RESULT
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
