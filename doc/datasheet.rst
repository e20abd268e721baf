=====================================
Tonwell regulated VBB generator
=====================================

1. Description
==============

Tonwell generates the negative back-bias (VBB) of the cell-array p-well of
an embedded DRAM macro on SKY130 (sky130A). A two-phase VBB charge pump,
after the back-bias generator of Kim et al. ("Two-Phase Back-Bias Voltage
Generator for Low-Voltage Gigabit DRAMs", IEE Electronics Letters, 1998,
described in section III of "Reviews and Proposals of Low-Voltage DRAM
Circuit Design", 2001), moves negative charge into VBB twice per clock
cycle. A level detector compares a resistive divider between the reference
and VBB against ground, and its hysteretic comparator gates the pump clock
one half cycle at a time. The static pin ``range`` selects -0.5 V or
-1.0 V. A small control logic block raises ``ready`` once VBB has reached
the selected level after reset or a change of range, and then stops its
own clock.

The pump's transfer switches sit in two isolated p-wells over one deep
n-well, and its precharge switches in two n-wells outside it. Each p-well
is held at the lower of its pump node and VBB by a self-timed pair of LVT
NMOS, a follower with its gate at VBB and a hold device with its gate on
the pump node, so it needs no clock and works at any VBB, ground
included. Each n-well is held at the higher of its pump node and vss by a
thick-oxide follower, whose gate is a boosted node driven in phase with
its pump node, and an LVT hold device. No pump junction is forward-biased
by more than 0.3 V, in operation, at the first burst, at a restart or
during start-up once vdd has passed 1.2 V. The precharge and transfer
switches and the n-well followers see up to twice vdd and are g5v0d10v5
devices; the thin-oxide devices of the clock generator see up to 1.969 V
at typical, over the specification's 1.8 V (section 12).

Each enabled clock edge runs one half cycle, from a transfer to the end
of the next precharge, and the clock generator then parks with every
boosted-node driver high, so the first edge that a boosted node sees
after power-up or a stop is a falling one. A half cycle, once begun,
completes.

The blocks are connected as shown below.

::

    clk (10 MHz) --> clkgen --clk1..clk8--> pump_core --> vbb --> 200 pF p-well
                       ^ det                                |
                       |                                    v
    bias --ibias--> comparator <--tap-- divider <-- vref (1.0 V), range
                       |
                       +--det--> ctrl --> ready      (rst_n, range)

Each block is given in the next table.

========== ================================ ==========================================
Block      View                             Function
========== ================================ ==========================================
pump_core  xschem schematic, Magic layout   two-phase pump, four MIM capacitors,
                                            switched wells; drawn and extracted
clkgen     eight xschem leaf schematics,    Schmitt input, det sampled at each clock
           SPICE above them                 edge, parked half cycles, four pump
                                            phases, two follower clocks
divider    xschem schematic                 res_high_po string, LVT range switch,
                                            compensating MIM capacitors
comparator xschem schematic                 hysteretic, PMOS input pair at 0 V
bias       xschem schematic                 beta multiplier with start-up, 0.25 uA
ctrl       SystemVerilog, sky130_fd_sc_hd   det synchroniser, settling wait, ready,
                                            clock gate; placed and routed
========== ================================ ==========================================

2. Pin description
==================

The top level ``tonwell`` (spice/tonwell.spice) has the pins in the next
table.

====== ========= ===================== ==============================================
Pin    Direction Range                 Function
====== ========= ===================== ==============================================
vdd    supply    1.62 to 1.98 V        core supply
vss    ground    0 V                   ground and substrate
vbb    output    -0.5 V or -1.0 V      p-well bias; 200 pF, 1 to 20 uA leakage
vref   input     1.0 V, 1 kOhm source  reference; the divider draws at most 1.5 uA
clk    input     vdd swing, 10 MHz     pump clock, 1 ns edges
range  input     vdd swing, static     0 selects -0.5 V, 1 selects -1.0 V
rst_n  input     vdd swing             control logic reset, active low
ready  output    vdd swing             VBB has reached the selected level since
                                       reset or the last change of range
====== ========= ===================== ==============================================

3. Operating conditions
=======================

The figures of this datasheet hold under the conditions in the next table,
unless a row states otherwise.

========================= =================================================
Condition                 Value
========================= =================================================
Supply                    1.62 to 1.98 V (rows at 1.2 V and 1.0 V, typical)
Temperature               0 to 70 C
Supply ramp               0 to vdd in 10 us or longer
Clock                     10 MHz, vdd swing, 1 ns edges, 1 kOhm source
Reference                 1.0 V, 1 kOhm source
Load                      200 pF with a 1 to 20 uA leakage toward 0 V
Sign-off corners          typical tt 1.80 V 25 C; slow ss 1.62 V 0 C, low
                          resistors and capacitors; fast ff 1.98 V 70 C,
                          high resistors and capacitors
========================= =================================================

A rising supply lifts each parked boosted node through its capacitor, and
the LVT start clamps carry that current, which grows with the ramp rate.
With the 10 us ramp of the start-up bench no pump junction is forward-biased
by more than 238 mV (slow, CI) once vdd has passed 1.2 V; below 1.2 V the
followers have no drive and the junctions conduct nanoamps (design review,
R23 and P2). A faster ramp is not characterised.

4. Electrical characteristics
=============================

The figures below come from ``signoff run signoff/tonwell.toml`` of
``.ci/run`` on a clean clone of commit e1fc90f (2026-12-21, 2128 s on
8 cores), unless a row names another run. Each gives the worst value over
the corners that its row names. The pump core is simulated from its
extracted layout (capacitance only) with its well junctions beside it. The
other analog blocks are schematics with estimated wire loads, and the
control logic runs in Icarus through ngspice's d_cosim in the whole-circuit
benches. The source column gives E for the whole circuit with the
extracted core, S for a schematic block bench without the pump core, M for
the real-number model and L for the control logic. Every bench runs at
ngspice reltol 1e-4, except the ctrl bench (1e-3).

The specification's rows are given in the next table.

======================================= ================= =========== ================ ====== ======
Row                                     Limit             Worst       Corner           Source Status
======================================= ================= =========== ================ ====== ======
regulation, segments in band (typical)  at least 4        4           typical          E      met
regulation, segments in band            at least 4        4           every corner     E      met
level, -0.5 V range, 1 and 20 uA        -0.55 to -0.45 V  -0.5096 V   fast             E      met
level, -1.0 V range, 20 and 1 uA        -1.06 to -0.94 V  -1.0146 V   fast             E      met
level with mismatch, -0.5 V (3 sigma)   -0.55 to -0.45 V  -0.4557 V   slow, 30 samples S      met
level with mismatch, -1.0 V (3 sigma)   -1.06 to -0.94 V  -0.9502 V   slow, 30 samples S      met
trip sigma, -0.5 V                      at most 16.7 mV   10.5 mV     slow, 30 samples S      met
trip sigma, -1.0 V                      at most 20 mV     14.3 mV     slow, 30 samples S      met
level error with mismatch, -0.5 V       at most 50 mV     41.2 mV     goal             S      met
level error with mismatch, -1.0 V       at most 60 mV     57.6 mV     goal             S      met
pump capacity at -1.0 V, 1.62 V         at least 25 uA    35.41 uA    slow, 70 C       E      met
supply current, -0.5 V, 1 uA            at most 9 uA      4.664 uA    typical          E      met
supply current, stretch                 at most 5 uA      4.664 uA    typical          E      met
VBB start-up after a 10 us ramp         at most 30 us     13.51 us    slow             E      met
bias start-up after the ramp            at most 30 us     6.07 us     fast             E      met
ripple, -1.0 V, 20 uA                   at most 80 mV     46.0 mV     fast             E      met
level at 1.2 V, 5 uA                    -0.55 to -0.45 V  -0.4937 V   typical          E      met
level at 1.0 V, 1 uA, stretch           -0.55 to -0.45 V  none        typical          E      missed
model against transistors, -1.0 V       at most 20 mV     2.88 mV     typical          M, E   met
logic bench failures                    0                 0           Icarus           L, M   met
logic reset, unknown outputs            0                 0           Icarus           L      met
logic route violations                  0                 0           flow             L      met
logic setup slack, 5% derate            at least 0 ns     77.70 ns    flow, slow       L      met
logic hold slack, 5% derate             at least 0 ns     0.094 ns    flow, fast       L      met
======================================= ================= =========== ================ ====== ======

The supply current includes no standby current of the control logic,
which runs in Icarus in the whole circuit (at most 114 nA at typical and
fast in the ctrl bench). At 1.0 V the run completes but prints no level,
because no whole det cycle follows its first 3 us; the pump cannot hold
the level at that supply. At -1.0 V and 20 uA the whole circuit draws
40.10 uA at typical, 43.34 uA at fast and 43.42 uA at slow (regulation
bench, not a row).

The rows of this design's own checks are given in the next table.

======================================= ================= =========== ================ ====== ======
Row                                     Limit             Worst       Corner           Source Status
======================================= ================= =========== ================ ====== ======
junction forward bias, capacity         at most 300 mV    236 mV      slow             E      met
junction forward bias, regulation       at most 300 mV    238 mV      slow             E      met
junction forward bias, supply           at most 300 mV    221 mV      typical          E      met
junction forward bias, clock stop       at most 300 mV    236 mV      slow, -1.0 V     E      met
junction forward bias, first burst      at most 300 mV    260 mV      fast             E      met
junction forward bias, restart          at most 300 mV    236 mV      slow, -1.0 V     E      met
junction forward bias, whole restart    at most 300 mV    275 mV      fast             E      met
junction forward bias, start-up         at most 300 mV    238 mV      slow             E      met
junction forward bias, open circuit     at most 300 mV    218 mV      typical          E      met
thin-oxide device voltage               at most 1.98 V    2.165 V     fast             E      missed
thick-oxide device voltage              at most 5.5 V     3.091 V     fast             E      met
shortest phase pulse, edge sweep        at least 20 ns    20.95 ns    slow             S      met
half cycles started and reversed        0                 0           every corner     S      met
well model charge balance               at most 25 nA     6.6 nA      slow             S      met
whole cycles, first 1 uA window         at least 3        4           fast             E      met
whole cycles, last 1 uA window          at least 3        3           fast             E      met
range switch resistance                 at most 3 kOhm    1150 Ohm    slow             S      met
divider current at -1.0 V               at most 1.5 uA    1.448 uA    slow             S      met
comparator delay, 0.05 mV/ns ramp       at most 50 ns     99.97 ns    slow             S      missed
half cycles per one-edge burst          exactly 1         1           every corner     E      met
restart after det rises                 at most 50 ns     59.6 ns     slow             E      missed
bias cell start-up, alone               at most 30 us     6.07 us     fast             S      met
model level, -0.5 V, 1 uA               -0.55 to -0.45 V  -0.5047 V   fast             M      met
model level, -1.0 V, 20 uA              -1.06 to -0.94 V  -0.9922 V   slow             M      met
ready set before the range change       at least 1        1           every corner     E, L   met
ready after the range change            15 to 30 us       16.3 us     slow             E, L   met
detector noise, -0.5 V                  at most 1875 uV   707 uV      fast             S      met
detector noise, -1.0 V                  at most 2500 uV   968 uV      fast             S      met
logic ready in reset                    at most 180 mV    0.001 mV    slow             S      met
logic standby current                   at most 200 nA    629.9 nA    slow             S      missed
======================================= ================= =========== ================ ====== ======

Five planted faults each turn their row from met to failed in the same
run: a top divider segment drawn 584 um long instead of 884 um moves the
model's -0.5 V level out of its band, the bias without its start-up
branch never starts, the pump core without the n-well strip between its
transfer p-wells fails LVS, a control logic that raises ready without a
det high fails the logic bench, and the old clk1 and clk2 pre-driver,
which kicks its node past the rails, fails the thin-oxide row (2.09 V at
slow, where the row's 1.98 V limit is met).

5. Control logic
================

The control logic (rtl/ctrl.sv) runs on the bench clock. Two flip-flops
synchronise det, and two more release the reset. After reset or a change
of range it ignores det for 150 clocks (15 us), four time constants of the
divider's settling at the slowest corner, and then raises ready on a
synchronised det high followed by a det low. ready holds until the next
reset or change of range. Once ready is set, the kit's clock-gate cell
(sky130_fd_sc_hd__dlclkp_1) stops the block's clock. The range pin reaches
the gate's enable directly, so a change restarts the clock with it
stopped. The logic is not in the regulation path.

The timing of ready is given in the next table, from the regulation bench
(E, logic in Icarus), with reset released at 1 us and the range changed to
-1.0 V at 52 us.

================================= ========== ========== ==========
Figure                            Typical    Slow       Fast
================================= ========== ========== ==========
ready rises after reset (us)      19.80      18.70      21.70
ready falls after the change (ns) 303        303        303
ready rises after the change (us) 17.9       16.3       17.6
================================= ========== ========== ==========

The block is placed and routed by the stock OpenROAD flow (sky130hd), timed
at the kit's ss 100 C 1.60 V and ff -40 C 1.95 V libraries with a 5%
derate in its own constraints. Its results are given in the next table.

================================= ===============================
Figure                            Result
================================= ===============================
cells, transistor netlist         78 cells, 977 devices
die                               60 by 60 um
routing violations                0
setup slack, 5% derate            77.70 ns (slow)
hold slack, 5% derate             0.094 ns (fast)
standby current, clock stopped    70.6 nA typical, 113.8 nA fast
current while clocked             4.8 to 5.6 uA
================================= ===============================

The transistor netlist written by the flow (74 cells, 923 MOS) runs alone in
the ctrl bench, from a 2 us supply ramp with rst_n low to standby. In the
whole circuit it made a run five times slower, so the whole-circuit benches
run the logic in Icarus, and the supply row leaves out the logic's standby
current (70.6 nA typical and 113.8 nA fast, ctrl bench). The start-up bench runs without
the logic, because d_cosim cannot restart Icarus between its two runs.

6. Crossed corners
==================

The block benches were also run at eight corners that cross process,
supply, temperature and the passives (``make crossed``, schematic blocks
with the extracted core, nominal). The results are in
the report "Tonwell block figures, crossed corners" and are summarised in
the next table.

================================ ======================= ==========================
Figure                           Crossed corners         Worst corner
================================ ======================= ==========================
level, -0.5 V range              -0.4468 to -0.4895 V    fs 1.98 V 70 C, out of band
level, -1.0 V range              -0.9389 to -0.9969 V    fs 1.98 V 70 C, out of band
comparator delay                 92.0 to 153.7 ns        fs 1.98 V 70 C
restart                          57.10 to 59.62 ns       ss 1.62 V 0 C, high RC
bias start-up                    4.84 to 6.51 us         tt, low RC
pump capacity at -1.0 V          36.26 to 71.81 uA       ff 1.62 V 70 C, low RC
junction forward bias, capacity  147 to 271 mV           ss 1.62 V 0 C, high RC
================================ ======================= ==========================

7. Typical curves
=================

Each curve names its run in doc/plots.txt. The start-up from the 10 us
supply ramp at the slow corner, -1.0 V range, 20 uA, is shown below.

.. image:: startup.png

The regulation transient at typical, with the load steps between 1 and
20 uA and the change from -0.5 V to -1.0 V at 52 us, is shown below.

.. image:: regulation.png

The pump current against VBB at the three corners is shown below. The
curve is concave, because a transfer switch is gated by the other pump
node, which is precharged to 0 V while the transfer still runs.

.. image:: capacity.png

With VBB held at -0.2 V, far above either level, the capacity runs print a
junction forward bias of 232 mV (slow), 217 mV (typical) and 213 mV (fast).
Over the whole curve it stays between 211 and 239 mV.

The supply current against the load at -0.5 V, typical, is shown below.
It is 4.66, 6.16, 10.6, 18.1 and 33.0 uA at 1, 2, 5, 10 and 20 uA.

.. image:: supply_load.png

The real-number model against the transistors at -1.0 V and 20 uA,
typical, is shown below.

.. image:: model.png

8. Clock absent
===============

Tonwell regulates only while the bench clock runs. With the clock stopped,
the leakage and the divider current (0.6 uA at -0.5 V, up to 1.5 uA at
-1.0 V) both pull VBB toward ground. Near ground the leakage falls away,
but the divider current goes on, and VBB rises above ground. In the
clock-absent record (``make clock-absent``, whole circuit with the
extracted core and the control logic as kit cells, typical, -1.0 V range,
clock held low from the level), VBB crosses ground 114 us after the clock
stops with a 1 uA leakage and stands at +0.68 V after 500 us. With no
leakage it crosses at 237 us and stands at +0.54 V. A real p-well would
forward-bias the array's junctions, so the clock must run whenever the
array is powered. No clamp holds VBB in this release; the reason is given
in the design review, finding R17.

9. Detector noise
=================

ngspice has no periodic noise analysis, and its devices are silent in a
transient, so the detector's noise is an estimate from ``.noise``. The
noise bench holds VBB at each level and takes the comparator's first stage
as linear at that operating point. Its output noise over 1 kHz to 1 GHz,
divided by its gain from VBB, gives the input-referred figures in the next
table. Flicker noise below 1 kHz is left to the offset rows.

================================== ========== ========== ==========
Figure                             Typical    Slow       Fast
================================== ========== ========== ==========
-0.5 V, rms at VBB (uV)            665        633        707
-0.5 V, density at 1 MHz (nV/rtHz) 166        149        189
-1.0 V, rms at VBB (uV)            908        862        968
-1.0 V, density at 1 MHz (nV/rtHz) 222        198        252
================================== ========== ========== ==========

The noise is under a tenth of the hysteresis at VBB (7.5 mV at -0.5 V,
10 mV at -1.0 V), so it does not add bursts.

10. Real-number model
=====================

model/tonwell_vbb.sv holds VBB on the 200 pF well. Each clock edge while
the sampled det is high delivers a charge packet taken from the pump
current measured at six held VBB levels, and the load, the divider current
with its settling after a change of range, the detector's trips,
hysteresis and delays and the clock generator's restart complete the loop.
The model bench measures these at its corner and runs the model against a
5 us whole-circuit transient at -1.0 V and 20 uA. The results are given in
the next table.

=================================== ========== ========== ==========
Figure                              Typical    Slow       Fast
=================================== ========== ========== ==========
mean VBB, model (V)                 -0.9967    -0.9912    -1.0027
mean VBB, transistors (V)           -0.9996    -0.9931    -1.0013
level error (mV), limit 20          2.88       1.91       1.46
ripple difference (mV)              0.42       1.12       8.84
divider time constant (us)          2.64       1.90       3.57
=================================== ========== ========== ==========

The records too long for CI run on the model with the typical parameters
(model/tonwell_typical.svh) and are kept in doc/records/, as listed in the
next table.

========================= ============================================ ===============================================
Record                    Conditions                                   Result
========================= ============================================ ===============================================
``make model-startup``    vdd and vref ramp over 1 ms, -1.0 V, 20 uA   VBB within 10% of -1.0 V at 922 us, once vref
                                                                       passes 0.9 V, then -0.9978 V
``make model-clockloss``  clock lost for 100 us at -1.0 V, 1 uA        VBB peaks at -0.060 V and is back within 10%
                                                                       of -1.0 V 2.05 us after the clock returns
``make model-loadsteps``  1 and 20 uA steps in both ranges             levels -0.4942 to -0.5042 V and -0.9975 to
                                                                       -1.0028 V, ripple 28.4 to 52.8 mV
========================= ============================================ ===============================================

11. Layout
==========

The pump core is drawn by layout/pump_core.tcl in Magic, with half B the
mirror of half A. The two transfer p-wells share one deep n-well, split by
an n-well strip, and the LVT hold devices of the n-wells sit in their own
n-wells 2 um from the thick-oxide ones. It measures 106.8 by 97.8 um
(10,442 um2, against a budget of 10,500 um2), is clean in KLayout's and
Magic's DRC and matches its schematic in LVS (signoff/pump_core.toml,
SIGNOFF PASS in the same run).
The control logic occupies a 60 by 60 um block from the flow.

.. image:: pump_core_layout.png

12. Open items
==============

The rows and items that are not met stand on signoff/pending, with their
figures, and are listed in the next table.

============================ ==========================================================
Item                         State
============================ ==========================================================
comparator delay             99 to 100 ns against 50 ns at every corner; out of reach
                             after three recorded attempts; the ripple keeps its margin
restart                      56.7 to 59.6 ns against 50 ns; det is sampled at clock
                             edges
thin-oxide voltage           over the specification's 1.8 V at every corner: 1.830 V
                             slow, 1.969 V typical, 2.165 V fast; the row's 1.98 V
                             limit is met at typical and slow only, and is out of
                             reach at fast after three recorded attempts; the start-up
                             from the supply ramp exceeds 1.8 V too
pre-driver fault             caught at slow and typical (1.830 to 2.095 V, 1.969 to
                             2.300 V), but its row is already missed at fast
level at 1.0 V (stretch)     the run completes but prints no level; the pump cannot
                             hold it at 1.0 V; three recorded attempts
follower back current        not measured on the self-timed p-well pair
wg skew margin               no bench sweeps the skew of wg against its pump edge
                             (design review, P1)
crossed corner fs 1.98 V     trip centres -0.4468 V and -0.9389 V, outside their bands
70 C
logic in the whole circuit   the transistor netlist makes whole-circuit runs five times
                             slower, so they run the logic in Icarus
logic standby at slow        629.9 nA against 200 nA (typical 70.6 nA, fast 113.8 nA):
                             static leakage of the eight dlygate4sd3_1 hold cells in
                             the kit's ss model
============================ ==========================================================
