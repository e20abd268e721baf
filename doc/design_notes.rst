======================
Tonwell design notes
======================

Each design failure met while building Tonwell is kept here with its cause
and its fix. Figures are from schematic simulations; each names the run that
showed it.

1. Clock generator
==================

Toggle stuck after one step
   The phase bit toggled once and then held. The slave of the toggle
   flip-flop could not be written, because a ratioed keeper (0.42/1.0)
   overpowered the transmission gate in series with a minimum PMOS. The
   latches now hold by clocked inverters, so the keeper is off while the
   latch loads (clkgen block bench, typical).

Idle current over budget
   With det low the cell drew 0.76 uA at typical against 0.6 uA. A slow
   Schmitt output (L 0.5) caused crowbar current in the next inverter, and
   lengthening it to L 1.0 raised the idle current to 5.4 uA. Minimum L in
   the Schmitt and sampler stacks at W 0.42 gave 0.526 uA (clkgen block
   bench, typical, 10 MHz).

Short gaps at the slow corner
   The gaps after steps 3 and 7 fell to 1.0 to 1.2 ns at slow. The small
   clk1/clk2 drivers were faster than the large clk3/clk4 ones, and a plain
   RC delay shrinks at slow, where the resistors and capacitors are low. The
   small drivers are now delay-matched to the large ones, and each RC cell
   has a long-L source inverter, which slows at slow and holds the gap above
   2 ns (clkgen block bench, slow).

Pre-driver kicked past the rails
   The clk1/clk2 pre-driver node y reached 2.43 V and -0.45 V on every
   cycle at fast (2.28 V at typical, 2.09 V at slow), so the output devices
   saw more than their rating. Its 0.42/3 pull-up was switched straight onto
   y, which one gate loads, and dumped its channel charge there at each
   turn-off. The long device now stays on with its gate at vss and limits
   a minimum-length switch, the pull-down is minimum length, and a 0.6x1
   PMOS gate on y sets the delay with the limiter. y stays within 35 mV of
   the rails at fast and the fall delay is within 0.1 ns of the old one
   (stress bench and scratch decks, all corners).

Pump clocks floating in the split-drive dead time
   clk3 and clk4 floated for about 1.5 ns at each edge, because the output
   PMOS switched off at once and the NMOS came on late, or the other way
   round. The follower clocks move inside that window and couple through
   the pump node, so clk4 reached 2.17 V in steady pumping and -0.45 V at
   the first edge from the idle state at fast (-0.35 V at typical). Each
   output device now has its own gate node, held until the other device
   conducts (kno for the PMOS, kn for the NMOS), and gate capacitors in
   place of the moved output gates keep the follower clocks on time. clk4
   stays within 10 mV of the rails in steady pumping at fast, the first
   transfer from the idle state still pulls it 0.08 V below ground through
   the on NMOS, and the supply row reads 4.59 uA against 4.44 uA before
   (stress bench, fast; supply bench, typical).

Current-starved gate drivers did not track
   The new output gate nodes were first pulled by a minimum switch in series
   with an always-on long device, to keep switching charge off them. Tuned
   at fast, the same sizes made clk4 rise 0.9 ns late at slow and left a
   gap of 8.6 ns after steps 5 and 1, because the always-on device does not
   slow down with its gate voltage as the switched one does. The nodes are
   now driven by copies of the old switched devices, and a half-size dummy
   device on the complementary signal cancels the charge each one leaves
   behind (scratch decks, slow and fast).

n-well follower late after the output split
   With the output gates split, the regulation run at fast read 398 mV of
   forward bias from a pump node into its n-well (199 mV before), and the
   supply run at typical 359 mV. The PMOS gate now carried only MPOUT, so
   it fell ahead of gp, and clk4 rose 0.3 ns before wg fell to turn the
   n-well follower on. The PMOS gate is now pulled down by an L 2.5 device
   as gp is, and the gate capacitor standing in for MPOUT on gp is 14 um,
   so wg falls with the output rise as it did before (scratch decks at
   -0.5 V, typical, and at -1.0 V, slow and fast).

Precharge too short at slow, and unequal halves
   The precharge time (clk1 or clk2 low) was 12.9 ns in one half and
   23.4 ns in the other at slow, and 16.5 to 17.8 ns at typical and fast,
   so a pump node kept 64 mV of its 0.49 V at slow and the shortest phase
   pulse was under 20 ns. The LVT L 1 and L 2 source devices of the RC
   stage switched late on the 1.4 ns edges of p1, and the plain tap
   inverter gave p2 edges of 4.6 ns. The source is now a minimum-length
   inverter, the resistor is 60 um, and a Schmitt trigger reads the RC
   node. The precharge time is 21.7 to 24.0 ns at slow and 27.4 to 28.0 ns
   at fast, a half cycle ends within 37.5 ns at fast, and a pump node keeps
   under 22 mV (scratch decks, all corners).

Half cycles reported started and reversed
   Whole-circuit runs of the release candidate at fast showed half cycles
   reversed within 1 to 3.5 ns near det edges, and none at a 0.5 ns
   maximum step. The circuit does not make them. With det placed within
   1 fs of the sampler's decision at fast, the sampler resolves at most
   1.6 ns after the clock edge and the toggle then runs one whole step or
   none, because the sample is held for the whole clock phase and a half
   cycle, once begun, runs from the RC chain. The edge sweep (128
   placements, 0.1 ns steps where the sampler decides) shows no reversal at
   any corner, at a 0.2 ns and at a 5 ns maximum step. The regulation run
   at fast, 92 us at the benches' 5 ns maximum step, has no clock pulse
   under 20 ns, and every latch node that switched within one step did so
   with its enable on. The same run at 0.5 ns gives the same figures
   (levels within 2.7 mV, ripple 48.0 and 47.9 mV, junctions 234 mV), so
   the whole-circuit benches keep their 5 ns step (edge sweep bench and
   regulation deck with the clocks saved, fast).

Pump driver kill node below vss
   With the drawn pump core the stress bench at typical read 2.024 V
   across the kill inverter's PMOS of the clk3 and clk4 drivers (stress
   bench, typical; the CI run of commit cdcccb5 also missed the row at
   typical): when x rises, gn falls in
   about 0.3 ns through the 1.5 um pull-down, and the gate-drain charge of
   the 2 um kill NMOS pulls kn 0.22 V below vss before the 0.42/1 PMOS
   lifts it. A 1/0.5 PMOS capacitor to vdd holds kn, as on the other inner
   nodes, and the figure is 1.969 V, set by the exclusive-or (stress
   bench, typical, extracted core).

2. Level detector
=================

No hysteresis at typical
   The first comparator sizing had no hysteresis, because its input pair sat
   in triode with 0.16 V across it, and its conductance cancelled the gain
   of the cross-coupled load. A long, narrow input pair and wider loads gave
   the pair its headroom (comparator block bench, typical).

Microsecond delay with large loads
   Loads of 16/2 gave robust hysteresis but a delay of several microseconds,
   because the collapsed side of the latch charged 0.8 pF from a few
   nanoamps. The loads went back to 2/1 (comparator block bench, typical).

Start-up diode outside the model's range
   A pfet_01v8 of 0.42/20 fails the model's parameter check at slow
   (negative Pclm). The bias start-up diodes are 0.42/15 (bias block bench,
   slow).

Trip search lost its branch
   The detector bench first found the static trips with DC sweeps. Under
   mismatch the sweep sometimes left the hysteresis branch, so the falling
   trip came out above the rising one and the delay read 540 to 840 ns.
   Such a run now prints no delay (detector bench, signoff, typical).

Ramps too short for the spread
   With ramps of +-60 mV around the level, half of the typical mismatch
   samples never crossed back. The ramps now span +-100 mV (detector bench,
   30 samples, typical).

First comparator too slow
   The first cut took its only gain from a weak positive-feedback load
   (ratio 1.2), whose collapsed node charged from gm times the overdrive, so
   det switched 300 to 370 ns after the trip and the whole loop overshot
   (118 mV of ripple at -1.0 V and 20 uA, regulation bench, typical). The
   second cut separates gain from hysteresis: two low-gain stages with
   cross-coupled loads at ratio 0.5 (no latch), a mirror-loaded third stage,
   a common-source fourth and an inverter, with about 20 nA steered by det
   into one side of the first stage for the hysteresis (detector bench,
   every corner).

LVT input pair out of headroom
   With its input at 0 V an LVT PMOS pair left only 0.06 V across itself
   above the NMOS mirror load, so the first stage had a gain near 10 and det
   never switched. The input pair is a regular-Vt pfet_01v8 with its n-well
   on the tail (comparator block bench, typical and fast).

High-gain node at the front
   A mirror-loaded first stage rests near a rail before the crossing and
   then has to move 0.3 to 0.5 V on gm times the overdrive, which took over
   100 ns. The front stages are now low-gain and linear, and the one
   high-impedance node comes after a gain of about ten (comparator block
   bench, typical).

Input pair loading the tap
   A 16/2 input pair made the tap lag its resistive value by 3.6 mV on the
   rated ramp, about 72 ns. The pair is 6/1 (detector bench, typical).

Output leakage at fast
   With the output PMOS at the minimum LVT length (0.35 um) the comparator
   drew 0.26 uA more at fast with det low, all leakage at 70 C. At L 0.7 um
   it leaks 4 nA (comparator block bench, fast).

Divider lag
   The res_high_po model puts parasitic capacitance at both ends of each
   segment, so with 1 pF across each segment the tap trailed its resistive
   value by 2.0 mV on the rated ramp, about 40 ns of the detector delay.
   Each segment now carries 3 pF, and the delay fell from 113 to 99 ns at
   typical (detector bench, nominal, each corner 99 to 100 ns).

3. Pump core
============

Fixed-gate well followers
   With the followers between well and pump node gated from vbb and vss, at
   slow and -0.5 V the n-well follower stayed off while pump_a rose to
   +1.06 V at step 7, and the pump junctions reached 310 mV of forward bias
   (598 mV with an estimate of the well capacitance). The gates of those
   followers now take a bias node near 0.6 VBB, which cut the forward bias by
   90 to 200 mV (pump_core block bench, slow, -0.5 V).

Well diode model unusable
   The kit's p-well to deep n-well diode conducted about 5 uA in reverse at
   2 to 3 V with its area and perimeter in um, and showed neither leakage
   nor capacitance with them in m. It was taken out of the cell, so the
   schematic carries no well capacitance (pump_core block bench, typical).

Block bench edges too slow
   The first pump bench drove the clocks through 50 Ohm with 3 ns edges.
   Driven by the clock generator, the pump node edges are about 0.2 ns,
   because the pump node floats while its clock switches, and the first
   cut's forward bias with the well estimate rose from 455 to 715 mV. The
   pump bench now uses the clock generator (pump_core block bench, typical,
   -0.5 V).

Follower bias from vdd
   A current from vdd into a replica at VBB plus one threshold was planned
   for the follower gates. The g5v0d10v5 PMOS bins stop at L = 8 um, so one
   device draws 0.6 uA and four in series still 0.15 uA. The follower gates
   now take two stacks between vss and VBB, nbias for the p-well followers
   and pbias for the n-well followers (pump_core block bench, typical).

Bias stack upside down
   The nbias stack was first drawn with its weak device on top, which put
   nbias at VBB + 0.09 V at -0.5 V, too little to turn the followers on. The
   weak device is now the diode to VBB (pump_core block bench, typical).

Follower bias pulled by the pump edges
   nbias and pbias do not hold their DC values while the pump runs. The
   follower gate capacitance couples the pump edges into them and the
   stacks carry only nanoamps, so pbias averages about 0 V instead of
   -0.46 V. At fast and -1.0 V pbias does hold, and the n-well followers
   then leak against the weak hold device, pulling the n-well 386 mV below
   the substrate. The followers were widened to 32 um and 16 um, which
   helped with the well estimate, and the stacks were later replaced by
   boosted follower gates (pump_core block bench, all corners).

Well followers conducting both ways
   The first cut's followers took their gates from bias stacks between vss
   and VBB, so each one conducted whenever its far terminal moved, in either
   direction. With VBB held at -1.46 V about 25 uA flowed back from the high
   pump node through the p-well follower and hold device into VBB, and on
   each falling pump edge the n-well follower dragged its n-well 381 mV
   (typical) to 430 mV (fast) below the substrate. The stacks are gone. Each
   follower gate is now a boosted node of its own (fol_a for the p-well
   follower, wg_a for the n-well follower), a MIM from a clock-generator
   phase with its top clamped at 0 V by a cross-coupled PMOS pair, so it
   swings from 0 V to about -0.9 VDD in phase with its own pump node
   (capacity bench, every corner).

P-well diode model singular
   The kit's p-well to deep n-well diode has rs = 900e-12 at an area scale
   of 1e12. In ngspice its operating point fails with a singular matrix at
   the p-well node, and in a transient the node then carried about 35 uA of
   spurious current from the pump node into VBB, which halved the pump
   capacity (28 uA against 62 uA at typical). This is also why the first
   cut saw the diode conduct in reverse and dropped it. spice/wells.spice
   holds copies of the kit's well junction models with rs = 0 (diode test
   deck and capacity bench, typical).

Follower gate ahead of the pump edge
   With fol_a driven from the NOR output, it rose about 0.5 ns before the
   pump node fell. At -0.5 V the p-well follower then conducted from the
   pump node, still at 0 V, into the p-well and lifted it 172 mV over VBB,
   and the p-well lagged its pump node by 439 mV (capacity bench, fast,
   VBB held at -0.5 V). The clk3 and clk4 drivers now have split gate
   drives, each turning its output device off fast and on over about 1 ns.
   fol_a is taken from the NMOS gate through a low-threshold inverter, so
   it rises as the pump node starts to fall and falls before it rises.
   wg_a is taken from the PMOS gate through a high-threshold inverter, so
   it rises before the pump node falls and falls as it starts to rise.

N-well follower on before the rise
   wg_a driven ahead of the step 7 edge turned the n-well follower on while
   its pump node still sat at VBB, and it pulled the n-well to -0.37 V
   (capacity bench, typical). It now follows the PMOS gate as above.

Follower gates kicking their wells
   fol_a rising by 1.8 V coupled 0.13 to 0.26 V into the p-well through the
   follower's gate just as the pump node fell, so the p-well started late
   and lagged by up to 456 mV (capacity bench, fast, VBB held at -0.5 V).
   wg_a does the same to the n-well at step 7. A small MIM from each well
   to its pump node (4.5 um for the p-well, 3 um for the n-well) cancels
   the kick and makes the well start to follow its pump node by capacitive
   division. A 7 um p-well capacitor overshot at step 7 and forward-biased
   the p-well over VBB by 425 mV at fast; 4.5 um keeps both edges under
   230 mV (capacity bench at fast and slow, supply bench at typical and
   fast).

Gaps after steps 3 and 7
   The slower turn-on of the clk3 and clk4 output devices delayed their
   rising edges, and the gaps to the falling edges of clk2 and clk1 shrank
   from about 2 ns to 0.51 ns at slow. The clk1 and clk2 pull-ups of the
   pre-driver are now 3 um long and the clk3 and clk4 PMOS turn-on devices
   2.5 um long, which gives gaps of at least 1.65 ns at slow, 1.96 ns at
   typical and 2.35 ns at fast (clkgen bench, each corner).

Follower inverters at fast
   At fast, wg_b fell 0.8 ns after its pump node started to rise, because
   the output PMOS of clk4 turns on at a higher gate voltage than the
   inverter switched at, and the pump node rose 303 mV over its n-well
   (supply bench, fast). The weak device of each follower inverter is now
   1 um long, which moves its threshold towards the rail; the worst forward
   bias is 221 mV there.

Turn-on ramps starved at 1.0 V
   The long-L devices that turn the pump drivers on slowly carry almost no
   current at 1.0 V, and the lowsupply run at 1.0 V stops with ngspice's
   time step too small (at the clk1 pre-driver, 12.9 us, typical). Three
   fixes were run. res_high_po resistors in series with short devices gave
   runt pulses on clk3 and phase edges out of order at typical and fast
   (clkgen bench). LVT turn-on devices ran at 1.0 V (-0.4931 V) but turned
   the drivers on faster at fast, and the junctions reached 479 to 521 mV
   there (supply bench, fast). LVT or shorter clk1/clk2 pull-ups alone left
   the 1.0 V run failing (at the n-well node) and moved the step 3 and
   step 7 timing, 521 mV at fast. None was kept; the 1.2 V row is met
   (-0.4953 V, extracted core) and the 1.0 V stretch row is open.

P-well follower on while its pump node is above VBB
   The p-well follower took its gate from fol, which rose to 0 V with the
   falling pump edge. Below about -1.4 V the p-well, at VBB, then gave the
   follower more than a threshold of drive while the pump node was still
   near 0 V, and the follower and the hold device together lifted the
   p-well 485 mV over VBB (capacity bench, VBB held at -1.65 V, typical;
   517 mV in the open-circuit bench, extracted core). The follower is now
   an LVT NMOS with its gate at VBB, so it conducts only once its pump node
   is a threshold below VBB, whatever the level (181 to 239 mV with VBB
   held at -1.65 V, every corner).

No follower drive from a well near ground
   With the gate at 0 V and a thick-oxide threshold of about 0.8 V, the
   p-well follower did nothing while the pump node fell through the first
   0.8 V, so with VBB near 0 V the p-well lagged its falling pump node by
   336 mV (capacity bench, VBB held at 0 V, typical) and 358 mV in the
   whole-circuit restart from +20 mV. The LVT follower with its gate at VBB
   conducts about 0.35 V below VBB at any level (177 to 238 mV with VBB
   held at 0 V, every corner).
   A thick-oxide pair with the same gates left a dead zone of 0.8 V on
   both edges, 359 mV on the fall and 417 mV on the rise at a restart,
   and was not kept (first-burst and restart benches, slow and typical).

P-well kicked over VBB at the first rise after a stop
   In steady pumping each p-well rests below VBB when its pump node starts
   to rise, but after a stop it rests at VBB, and the rise kicked it over
   VBB by 317 mV before the thick-oxide hold device turned on (restart
   bench, -1.0 V, typical). The hold device is now an LVT NMOS as well, and
   the p-well kick capacitor is 3 um instead of 4.5 um (188 to 196 mV at
   fast; the restart bench reads 194 to 238 mV at every corner).

Parked pump node drained to ground
   An LVT PMOS n-well follower with its gate at vss followed the first
   rising edge well, but it conducts with no gate drive, so a parked pump
   node leaked up to 0 V within 10 us at fast and within the 300 ms stop at
   every corner. The next rising edge then put |VBB| + 0.95 VDD, 2.4 to
   2.7 V, across the LVT p-well pair (restart bench, VBB held at -1.0 V).
   The n-well follower stays a thick-oxide PMOS gated by wg, and a parked
   pump node now holds VBB through the stop (longstop record, fast).

N-well behind the first rise from ground
   wg falls 0.4 to 0.8 ns after its pump node starts to rise. From VBB
   that costs nothing, but from the idle zero state, or with VBB near
   ground after a stop, the pump node rises from 0 V at once and the
   n-well lagged it by 437 mV (first-burst bench, typical, extracted core)
   and 350 mV at slow. An 8.5 um n-well kick capacitor (from 3 um), a
   36 um follower (from 24 um) and an LVT hold device of 48 um, which
   limits the dip below the substrate on the falling edge, bring the lag
   to 179 to 231 mV at every corner with the repaired pump driver, and the
   dip on the falling edge to 254 to 274 mV. A 100 Ohm resistor in series
   with the pump capacitor did not help, and a 6.5 um kick capacitor left
   288 to 305 mV of lag at typical.

Pump output given to the n-well kick capacitor
   The 8.5 um n-well kick capacitor loads its pump node whenever the n-well
   is held at vss, and the LVT followers add junction area and leakage.
   The pump delivers 35.3 uA at slow and 70 C against 38.4 uA for the
   previous core (capacity bench, schematic), and the open-circuit level is
   0.909 VDD at 1.8 V against 0.951 VDD (open-circuit bench, typical,
   schematic); at 1.2 V it is 0.875 VDD.

Boosted nodes lifted by the supply ramp
   The parked drivers follow vdd, so during a ramp each gate and wg node is
   lifted through its MIM and rests about 0.65 V above vss, its clamp p+
   forward at nanoamps, until both halves pump. At slow the thick-oxide
   clamp pairs and start clamps have 1.2 V of drive against a 1.15 V
   threshold there, and gate_b still stood 365 mV above vss when vdd passed
   1.2 V (start-up bench, slow; 893 mV with the earlier precharge stage,
   which held p2 high below 1.26 V, so that only half A ran). The clamp
   pairs, the gate start clamps and two new start clamps on wg are LVT
   PMOS, whose oxide sees at most 0.93 VDD, and the figure is 275 mV at
   slow, set by an n-well dip later in the run.

Stress bench started from a state no stop reaches
   The stress bench began with both pump nodes at 0 V while VBB was held
   at -1.0 V. Its first rising edge lifted a pump node to +1.5 V and put
   2.53 V (typical) and 2.63 V (fast) across the LVT p-well pair, and the
   slow run stopped with its time step too small at 7 ns. The 300 ms
   record ends with both pump nodes and p-wells at VBB, for the previous
   core as for this one, so the bench now starts there. The pump core's
   thin-oxide devices then see at most 1.70 V (typical) and 1.86 V (fast).

P-well kick lost in the extraction
   With the core drawn, the first-burst, whole-circuit restart and
   start-up benches read 302 to 303 mV at slow (CI run of commit
   cdcccb5), against 254 to 275 mV on the schematic. Each p-well lagged its
   falling pump node until the LVT follower turned on, about 0.6 V below
   VBB, and the kick capacitor moved the p-well by only a quarter of the
   pump edge. Magic extracts 28 fF from each p-well to the deep n-well
   (its 120 aF/um2 well overlap) on top of the kit's junction model in
   spice/wells.spice, so the extracted p-well carries that junction
   twice; the figure is pessimistic, and the core must meet it. The kick
   capacitor is 4.5 um again (from 3 um), which reads 243 mV at slow
   (first-burst bench, extracted core) and 259 mV in the whole-circuit
   restart at slow. With the LVT hold device the rise after a stop no
   longer lifts the p-well over VBB as it did with 4.5 um before: the
   restart bench reads 217 to 235 mV at every corner and both levels.

4. Whole circuit
================

Segment windows too long
   The regulation bench marks its four measuring windows with a stepped
   source. A step from 0 to 4 passes through 1 for a sample, so the first
   window stretched to 48 us and its mean came out at -0.83 V. The window
   is now the longest run of samples at its index, with a known-answer case
   for the step (regulation bench, typical).

Ripple cycles too long for the segments
   With the comparator's first cut, a ripple cycle at -0.5 V and 1 uA lasted
   8.5 us, so the 20 us segment held one whole cycle and had no mean, and the
   ripple at -1.0 V and 20 uA was 118 mV. The comparator switched 300 to
   370 ns after its trip and had 11 mV of hysteresis at the tap (regulation
   bench, typical).

Floating wire-load pin
   The capacity bench left the ibias pin of the top-level wire loads
   unconnected, so its operating point failed and ngspice fell back to a
   transient start. The pin is tied to ground in that bench (capacity bench,
   every corner).

Simulator tolerance
   At ngspice's default reltol the clock generator's toggle flip-flops
   dropped or doubled a toggle at fast, which a 50 ps step resolves cleanly.
   In the whole circuit the same error hid real behaviour: at fast the
   -0.5 V mean moved from -0.518 to -0.522 V, the ripple from 53 to 69 mV
   and the worst junction forward bias from 160 to 430 mV once reltol was
   1e-4. Every bench now runs at reltol 1e-4 (regulation bench, fast, both
   tolerances).

Level below the trip at -0.5 V
   Each burst overshoots the trip, so at -0.5 V the mean sat 2 to 22 mV
   below a trip centre of -0.498 V, and with three sigma of mismatch the
   worst level error came to 53.5 mV against 50 mV. The segment next to
   vref is 4% long (884 um against 850 um, its MIM scaled with it), which
   lifts the -0.5 V trip centre to -0.488 V and leaves the -1.0 V range,
   where that segment is shorted, unchanged (detector bench, nominal, every
   corner; regulation bench, every corner).

N-well pulled below the substrate
   At fast and -1.0 V the n-well followers leak against the weak hold
   device while pbias sits at -0.64 V, and at the load step the n-wells fell
   430 mV below the substrate (typical 380 mV). The boosted follower gates
   of section 3 removed it (regulation bench, typical and fast, reltol 1e-4).

Longer whole-circuit runs
   With the redesigned pump core and clock generator the whole-circuit
   benches take about twice as long as in the first cut: the supply bench
   took 4.0 min (schematic) and 4.8 min (extracted core) on a machine with
   three runs going, and in CI with every core busy the regulation run at
   fast took 22 min and those at typical, the start-up runs and the supply
   run passed their first time-outs (25, 15 and 6 min). With the time-outs
   raised, the regulation runs took 18 to 22 min, the start-up runs 16 to
   17 min and the whole of CI about 31 min on 8 cores, against 14 min for
   the first cut. The cause of the slowdown is not yet found.

Bias bench on the old wire loads
   When clk5 and clk6 left the clock generator, the wire-load subcircuit
   lost two ports, but the bias bench still passed it twelve nodes, and
   ngspice stopped at every corner with too many parameters (CI run of
   commit cdcccb5, bias bench). The bench now passes ten.

Packet delay on a repeated time sample
   With the pump core redrawn the model bench stopped at typical with a
   domain error: ngspice had written two samples at one time at a
   breakpoint, and the packet-delay integral divided by the zero step.
   The integral now skips steps of zero length, and a known-answer case
   repeats one sample (model bench, typical: 2.88 mV against 20 mV).

5. Control logic
================

Settling wait too short at fast
   The control logic first ignored det for 100 clocks (10 us), four times
   the 2.3 us divider time constant of the first cut's review. The model
   bench measured the time constant after a change to the -0.5 V range at
   1.9 us (slow), 2.6 us (typical) and 3.6 us (fast), so 10 us is only 2.8
   time constants at fast. The wait is now 150 clocks (15 us), four time
   constants at the slowest corner. A change to the -1.0 V range settles at
   once, because the two lower segments are equal in resistance and
   capacitance.

Logic as transistors in the whole circuit
   The routed netlist (74 cells, 923 MOS) in the whole circuit made 4 us of
   the supply deck take 247 s at typical against 49 s without it, and 303 s
   with the logic held in reset. The time goes into evaluating the cells at
   every step that the pump sets, not into their switching, so a 42 us
   supply run would take about 45 min with every core busy and the three
   start-up runs over an hour each. The whole-circuit benches run the logic
   in Icarus through d_cosim, and the ctrl bench runs the transistor netlist
   alone from power-up to standby.

Probe of det
   det is a net of the top level, between tonwell_analog and the control
   logic, so its probe is xtop.det. A first regulation run with the logic
   in d_cosim probed xtop.xanalog.det and lost its 25 min record at the
   final write.

Standby current of the logic read 630 nA at slow
   The ctrl bench reads 630 nA at slow against 71 nA at typical and 114 nA
   at fast, with the clock stopped. The current is static: it is the
   leakage of the eight dlygate4sd3_1 hold cells that the flow inserts, in
   the kit's ss model. It is not mended, and the slow figure stands on
   signoff/pending.

CI time over the aim
   With the ctrl, model and noise benches added, the CI run of this release
   took 2458 s on 8 cores against an aim of 30 min. The regulation runs
   took 31 to 38 min and the start-up runs 16 to 19 min, with a release run
   of the previous commit beside them for their first 20 min. The three
   ctrl runs (8 to 12 min) start only once the long runs are under way.
