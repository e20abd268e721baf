======================================
Tonwell block figures, crossed corners
======================================

Tonwell signs off at three corners that move process, supply, temperature
and the passives together (typical tt 1.80 V 25 C, slow ss 1.62 V 0 C with
low resistors and capacitors, fast ff 1.98 V 70 C with high ones). The
short block benches were also run at eight corners that cross these
pairings. Every figure below is from the schematic with estimated wire
loads, at nominal (no mismatch samples), at ngspice reltol 1e-4.

The figures come from a run of ``make crossed`` on 2026-12-21, on commit
e1fc90f (the split and repaired clock generator with its parked sequence,
and the pump core with self-timed LVT p-well pairs, drawn and extracted).
The pump core is simulated from its extracted layout, with its well
junctions beside it; every other block is a schematic with estimated wire
loads. The capacity figures of the previous run, on the core before the
redesign, and of the first cut are given beside them in section 6. The
sweep took about 20 minutes with two ngspice runs at a time, beside
another job.

1. Corners
==========

The crossed corners are given in the next table. Each sets the bench
reference to 1.0 V, as the locked corners do. Where the resistor and
capacitor corner is blank, the kit's nominal passives are used.

================== ======= ======= ====== =================
Corner             Process VDD (V) T (C)  Resistor and cap
================== ======= ======= ====== =================
ss_cold_rchigh     ss      1.62    0      high
ff_low_hot_rclow   ff      1.62    70     low
sf_low_cold        sf      1.62    0
sf_high_hot        sf      1.98    70
fs_low_cold        fs      1.62    0
fs_high_hot        fs      1.98    70
tt_rclow           tt      1.80    25     low
tt_rchigh          tt      1.80    25     high
================== ======= ======= ====== =================

2. Limits
=========

The figures are held to the limits of the locked rows that use them,
listed in the next table. These rows are judged at the locked corners
only, so the limits serve here for comparison and nothing is signed off.
The capacity row is specified at 1.62 V, and four of the crossed corners
run at that supply.

================================ ================ ========================= ==========================
Figure                           Limit            Locked row                At the locked corners
================================ ================ ========================= ==========================
``detector.level_0v5_v``         -0.55 to -0.45 V level_0v5_mismatch        met
``detector.level_1v0_v``         -1.06 to -0.94 V level_1v0_mismatch        met
``detector.switch_ohm``          at most 3000 Ohm range_switch              met
``detector.divider_ua``          at most 1.5 uA   divider_current           met
``detector.delay_ns``            at most 50 ns    comparator_delay          open, 98.7 to 100.2 ns
``clkgen.burst_half_cycles``     exactly 1        burst_half_cycles         met
``clkgen.restart_ns``            at most 50 ns    restart                   open, 56.7 to 59.6 ns
``bias.bias_settle_us``          at most 30 us    bias_startup              met, on the start-up bench
``capacity.iout_ua``             at least 25 uA   capacity                  met
``capacity.junction_forward_mv`` at most 300 mV   junction_forward_capacity met
================================ ================ ========================= ==========================

The hysteresis, the phase gaps and edges and the settled bias current have
no row. They are given for reference.

3. Level detector
=================

The detector bench (benches/detector.sp) drives the divider and the
comparator from a 200 pF well, with the bias cell feeding the comparator.
The static trips are the well voltages at which det falls (VBB going more
negative) and rises again, found on slow ramps. The level is their mean and
the hysteresis is their difference. The trips are the bench's own
``static_fall`` and ``static_rise`` measures, read from its log.

The trips, levels and hysteresis are given in the next table.

================ =========== =========== ============ ========== =========== =========== ============ ==========
Corner           -0.5 V fall -0.5 V rise -0.5 V level Hysteresis -1.0 V fall -1.0 V rise -1.0 V level Hysteresis
                 (V)         (V)         (V)          (mV)       (V)         (V)         (V)          (mV)
================ =========== =========== ============ ========== =========== =========== ============ ==========
ss_cold_rchigh   -0.4914     -0.4841     -0.4878      7.32       -0.9994     -0.9899     -0.9947      9.52
ff_low_hot_rclow -0.4934     -0.4827     -0.4881      10.76      -1.0022     -0.9879     -0.9951      14.31
sf_low_cold      -0.4933     -0.4857     -0.4895      7.59       -1.0017     -0.9918     -0.9968      9.94
sf_high_hot      -0.4940     -0.4850     -0.4895      9.04       -1.0028     -0.9909     -0.9969      11.91
fs_low_cold      -0.4874     -0.4787     -0.4831      8.71       -0.9944     -0.9829     -0.9886      11.50
fs_high_hot      -0.4510     -0.4426     -0.4468      8.45       -0.9454     -0.9323     -0.9389      13.13
tt_rclow         -0.4927     -0.4841     -0.4884      8.55       -1.0010     -0.9896     -0.9953      11.35
tt_rchigh        -0.4929     -0.4842     -0.4885      8.75       -1.0017     -0.9902     -0.9960      11.46
================ =========== =========== ============ ========== =========== =========== ============ ==========

At fs_high_hot both levels lie outside their bands. The -0.5 V level is
-0.4468 V against -0.45 V, and the -1.0 V level is -0.9389 V against
-0.94 V, 42 mV and 56 mV above the levels at tt_rclow. Every other corner
keeps both levels within 17 mV of nominal. The divider current at
fs_high_hot equals that at sf_high_hot, so the shift most likely lies in
the comparator rather than in the divider. No mismatch samples were run at
the crossed corners, so the margin left for mismatch is not judged here.

The range switch, the divider current and the comparator delay are given
in the next table. Each delay runs from the well crossing a static trip on
a 0.05 mV/ns tap ramp until det reaches vdd/2, and ``delay_ns`` is the
worst of the four.

================== ========== ======== ========= ========= ========= ========= ==========
Corner             Switch     Divider  Fall,     Rise,     Fall,     Rise,     Worst
                   (Ohm)      (uA)     -0.5 V    -0.5 V    -1.0 V    -1.0 V    delay (ns)
================== ========== ======== ========= ========= ========= ========= ==========
ss_cold_rchigh     1148       1.085    116.56    92.30     110.59    81.66     116.6
ff_low_hot_rclow   894        1.305    92.54     60.00     88.94     48.93     92.5
sf_low_cold        1230       1.194    121.51    87.72     116.37    76.42     121.5
sf_high_hot        1200       1.151    100.61    78.39     95.36     67.30     100.6
fs_low_cold        827        1.194    99.09     54.53     94.09     43.81     99.1
fs_high_hot        893        1.151    133.89    153.71    129.24    122.25    153.7
tt_rclow           977        1.384    92.02     67.43     88.49     55.99     92.0
tt_rchigh          976        1.037    105.09    82.62     99.34     72.67     105.1
================== ========== ======== ========= ========= ========= ========= ==========

The range switch and the divider current meet their limits at every
corner. The comparator delay misses 50 ns at every corner, as at the locked
ones, and reaches 153.7 ns at fs_high_hot, where the rising det edge is the
slower one. At every other corner the falling edge is the slower one.

4. Clock generator
==================

The clock generator bench (benches/clkgen.sp) drives the pump core from
the clock generator with eight det bursts, each high across exactly one
clock edge, into a well held at -1.0 V. The figures are given in the next
table. Half cycles are the worst burst for each sampling edge.

================== ============== ============ ============= ==============
Corner             Half cycles,   Restart (ns) Least phase   Slowest edge,
                   rise and fall               gap (ns)      10-90 % (ns)
================== ============== ============ ============= ==============
ss_cold_rchigh     1, 1           59.62        3.93          1.18
ff_low_hot_rclow   1, 1           57.64        2.27          1.10
sf_low_cold        1, 1           59.23        2.09          1.25
sf_high_hot        1, 1           57.50        1.75          0.91
fs_low_cold        1, 1           58.15        3.13          1.08
fs_high_hot        1, 1           57.10        2.58          0.94
tt_rclow           1, 1           57.67        1.70          0.93
tt_rchigh          1, 1           57.68        3.29          0.95
================== ============== ============ ============= ==============

Every burst at every corner gives exactly one half cycle, and no phase is
dropped or doubled. The restart, now counted to the first clk3 or clk4
rise, misses 50 ns at every corner by 7.1 to 9.6 ns, as at the locked
corners. The least gap between phase edges at mid-rail is 1.70 ns at
tt_rclow and 1.75 ns at sf_high_hot, under the 2 ns that the plan gives,
against 2.14 to 3.37 ns at the locked corners (clkgen bench, working tree
of commit e1fc90f); the previous run read 1.11 to 2.38 ns. No row limits
the gap; the junction and capacity figures below hold at these gaps.

5. Bias
=======

The bias bench (benches/bias.sp) loads the bias cell with the comparator
and the estimated wire loads. It starts the bias once from a 10 us supply
ramp and once from the zero state with the supply already up, 30 us each.
Settling is measured from the start of each run until the output current
stays within 10% of its final value. A final current under half of the
0.25 uA design value fails the measurement. The figures are given in the
next table.

================== =============== ================= ==================
Corner             Final current   Settling from the Settling from the
                   (uA)            ramp (us)         zero state (us)
================== =============== ================= ==================
ss_cold_rchigh     0.1784          6.28              1.40
ff_low_hot_rclow   0.2705          6.15              1.14
sf_low_cold        0.1948          6.45              1.33
sf_high_hot        0.2483          6.13              1.20
fs_low_cold        0.2109          5.23              1.23
fs_high_hot        0.2665          5.97              1.15
tt_rclow           0.2635          6.51              1.06
tt_rchigh          0.1983          4.84              1.32
================== =============== ================= ==================

The bias starts and settles within 30 us at every corner, from both
states. With high resistors at 0 C the current falls to 0.178 uA, 29% under
its design value.

6. Pump capacity
================

The capacity bench (benches/capacity.sp) clocks the extracted pump core
continuously from the clock generator into a well held at -1.0 V. The
figures are given in the next table, with the capacity and junction
figures of the previous run (the core before its redesign) and of the
first cut.

================== ======= ========== ========== ========== =========== ==========
Corner             VDD (V) Capacity   Junction   Supply     Previous    First cut:
                           (uA)       forward    current    run:        capacity,
                                      bias (mV)  (uA)       capacity,   junction
                                                            junction
================== ======= ========== ========== ========== =========== ==========
ss_cold_rchigh     1.62    47.23      271        83.05      52.27, 218  53.03, 239
ff_low_hot_rclow   1.62    36.26      147        75.43      41.32, 148  36.86, 375
sf_low_cold        1.62    42.23      263        77.96      46.76, 201  46.48, 378
sf_high_hot        1.98    71.81      253        123.77     76.49, 173  57.57, 491
fs_low_cold        1.62    39.52      175        76.43      46.33, 190  46.11, 188
fs_high_hot        1.98    68.92      200        124.06     76.09, 195  75.60, 305
tt_rclow           1.80    49.73      204        89.68      54.74, 152  54.25, 325
tt_rchigh          1.80    64.06      236        109.21     69.03, 228  69.16, 327
================== ======= ========== ========== ========== =========== ==========

The capacity is at least 36.26 uA and the junction forward bias at most
271 mV at every crossed corner. Against the previous core, the capacity is
4 to 8 uA lower and the supply current 7 to 18 uA higher, because the
larger n-well kick capacitor and the LVT followers take pump charge
(design notes, "Pump output given to the n-well kick capacitor"). The
first cut exceeded 300 mV at six of the eight.

7. Failures
===========

The figures that miss their limits are listed in the next table.

================================ ================ ================= =======
Figure                           Corner           Value             Limit
================================ ================ ================= =======
``detector.level_0v5_v``         fs_high_hot      -0.4468 V         -0.45 V
``detector.level_1v0_v``         fs_high_hot      -0.9389 V         -0.94 V
``detector.delay_ns``            every corner     92.0 to 153.7 ns  50 ns
``clkgen.restart_ns``            every corner     57.10 to 59.62 ns 50 ns
================================ ================ ================= =======

The comparator delay and the restart are open at the locked corners too.
The level shift at fs_high_hot is new to these corners and is not mended
in this release; it stands on signoff/pending. Every other figure meets
its limit at every crossed corner.

8. Running
==========

The sweep is run from the project's root with::

    make crossed

It builds the netlists and runs each of the 32 bench and corner pairs with
``signoff sim crossed/crossed.toml BENCH --corner CORNER``, two at a time,
the capacity runs last. Each run leaves its output, with the deck's and the
post script's logs, in build/crossed/CORNER/BENCH.log, and its exit status
and the commit that it ran on in build/crossed/CORNER/BENCH.status. The
summary table at the end is printed by crossed/summary.tcl, and the target
ends non-zero when any run did not run to its end. One run is repeated
with, for example::

    signoff sim crossed/crossed.toml capacity --corner sf_high_hot -j 1 --out build/crossed/sf_high_hot/capacity
