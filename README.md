# Tonwell

Tonwell is a regulated negative back-bias (VBB) generator for the cell-array
p-well of an embedded DRAM macro on SKY130 (sky130A). A two-phase VBB charge
pump, after the two-phase back-bias generator of Kim et al. ("Two-Phase
Back-Bias Voltage Generator for Low-Voltage Gigabit DRAMs", IEE Electronics
Letters, 1998, described in section III of "Reviews and Proposals of
Low-Voltage DRAM Circuit Design", 2001), pumps negative charge into VBB twice
per clock cycle. A level detector gates the pump clock, and the static pin
`range` selects -0.5 V or -1.0 V. The pump delivers 25 uA at -1.0 V from a
1.62 V supply, and the whole circuit draws a few microamps in standby.

## 1. Block diagram

The blocks are connected as shown below.

```
 clk (10 MHz) --> clkgen --clk1..clk8--> pump_core --> vbb --> 200 pF p-well, 1-20 uA leakage
                    ^ det                                 |
                    |                                     v
 bias --ibias--> comparator <--tap-- divider <-- vref (1.0 V), range
                    |
                    +--det--> ctrl --> ready    (rst_n, range)
```

| Block      | View                                      | Function                                                                             |
|------------|-------------------------------------------|--------------------------------------------------------------------------------------|
| pump_core  | cells/pump_core.sch, layout/pump_core.tcl | two-phase pump, 4.0 pF MIMs, switched wells, self-timed LVT p-well pairs; drawn      |
| wells      | spice/wells.spice                         | the pump core's well junctions, beside the core                                      |
| clkgen     | spice/clkgen.spice, eight cells/*.sch     | Schmitt input, det sampled at both clock edges, parked half cycles, four phases, clk7/clk8 |
| divider    | cells/divider.sch                         | res_high_po string from vref to vbb, LVT range switch                                |
| comparator | cells/comparator.sch                      | hysteretic comparator, PMOS input at 0 V                                             |
| bias       | cells/bias.sch                            | beta multiplier with start-up, 0.25 uA                                               |
| ctrl       | rtl/ctrl.sv, flow/                        | control logic, ready flag and own clock gate; routed on sky130_fd_sc_hd              |
| detector   | spice/detector.spice                      | divider and comparator                                                               |
| tonwell    | spice/tonwell.spice                       | top level (tonwell_analog and ctrl); estimated wire loads in spice/wires.spice       |
| model      | model/tonwell_vbb.sv                      | real-number model of VBB, parameters from block benches                              |

The pump core is drawn by one Magic script. Its four wells are ports, and
their junctions (p-well to deep n-well, substrate to n-well, substrate to
deep n-well) sit in spice/wells.spice with the areas that the script
prints, so LVS compares the core alone. Each p-well is switched by a
cross-coupled pair of LVT devices that needs no clock: the follower has
its gate at VBB and the hold device its gate on the pump node, so the
p-well follows its pump node only once that node has passed VBB, at any
level the pump reaches. Each n-well follower takes its gate from a
boosted node (wg) driven in phase with its own pump node by clk7 or clk8,
and an LVT hold device with its gate on the pump node returns the n-well
to vss. The boosted nodes (gate_a, gate_b, wg_a, wg_b) each have an LVT
clamp pair and an LVT start clamp. Every bench simulates the extracted
core (capacitance only); the other analog blocks are schematics with
estimated wire loads.

The clock generator is built from eight leaf schematics (clk_schmitt,
clk_edges, det_sampler, phase_toggle, phase_xor, gap_delay, gate_driver,
pump_driver), assembled in spice/clkgen.spice. Each enabled clock edge
runs one half cycle, from a transfer to the end of the next precharge,
and the generator then parks with clk1, clk2, clk7 and clk8 high and clk3
and clk4 low. A parked boosted node therefore rests at its top of 0 V,
and the first edge that it sees after power-up or any stop is a falling
one.

The control logic synchronises det in two flip-flops. After reset or a
change of range it ignores det for 150 clocks (15 us, four time constants
of the divider's settling at the slowest corner), then raises `ready` on a
det high followed by a det low, and holds it. Once ready is set, the kit's
clock-gate cell stops the block's clock; the range pin reaches the gate
directly, so a change restarts it. spice/tonwell.spice holds the analog
blocks as `tonwell_analog` and the product top level `tonwell` with the
control logic's routed netlist (78 kit cells). The whole-circuit benches
instantiate `tonwell_cosim` (spice/tonwell_cosim.spice) instead, which runs
the same logic in Icarus through ngspice's d_cosim, because the transistor
netlist makes a whole-circuit run about five times slower. The start-up
bench runs without the logic, since d_cosim cannot restart Icarus between
its two runs.

The top level `tonwell` has the ports in the next table.

| Port  | Direction | Range                | Function                                                |
|-------|-----------|----------------------|---------------------------------------------------------|
| vdd   | supply    | 1.62 to 1.98 V       | core supply                                             |
| vss   | ground    | 0 V                  | ground, substrate                                       |
| vbb   | output    | -0.5 V or -1.0 V     | p-well bias                                             |
| vref  | input     | 1.0 V, 1 kOhm source | bench reference, at most 1.5 uA                         |
| clk   | input     | vdd swing, 10 MHz    | bench clock                                             |
| range | input     | vdd swing, static    | 0 selects -0.5 V, 1 selects -1.0 V                      |
| rst_n | input     | vdd swing            | control logic reset, active low                         |
| ready | output    | vdd swing            | VBB at the selected level since reset or a range change |

## 2. Results

The figures below come from `signoff run signoff/tonwell.toml` of `.ci/run`
on a clean clone of commit e1fc90f with an empty HOME on 2026-12-21
(2128 s on 8 cores), except where a row says otherwise. Each gives the
worst value over the corners that the row names (typical tt 1.80 V 25 C,
slow ss 1.62 V 0 C, fast ff 1.98 V 70 C). The source column says where a
figure comes from: the whole circuit or a bench holding the pump core
simulated from its extracted layout (extracted core), a block bench of
schematics without the pump core (schematic), the real-number model
(model), or the control logic in Icarus or its flow (logic). The other
analog blocks are schematics with estimated wire loads, and the
whole-circuit benches run the control logic in Icarus through d_cosim.
doc/datasheet.rst gives the same figures with the curves, the noise
estimate and the behaviour with the clock absent.

The specification's rows stand as follows.

| Row                                    | Limit            | Worst     | Corner           | Source           | Status |
|----------------------------------------|------------------|-----------|------------------|------------------|--------|
| regulation, segments in band (typical) | at least 4       | 4         | typical          | extracted core   | met    |
| regulation, segments in band           | at least 4       | 4         | every corner     | extracted core   | met    |
| level, -0.5 V range, 1 and 20 uA       | -0.55 to -0.45 V | -0.5096 V | fast             | extracted core   | met    |
| level, -1.0 V range, 20 and 1 uA       | -1.06 to -0.94 V | -1.0146 V | fast             | extracted core   | met    |
| level with mismatch, -0.5 V (3 sigma)  | -0.55 to -0.45 V | -0.4557 V | slow, 30 samples | schematic        | met    |
| level with mismatch, -1.0 V (3 sigma)  | -1.06 to -0.94 V | -0.9502 V | slow, 30 samples | schematic        | met    |
| trip sigma, -0.5 V                     | at most 16.7 mV  | 10.5 mV   | slow, 30 samples | schematic        | met    |
| trip sigma, -1.0 V                     | at most 20 mV    | 14.3 mV   | slow, 30 samples | schematic        | met    |
| level error with mismatch, -0.5 V      | at most 50 mV    | 41.2 mV   | goal             | schematic        | met    |
| level error with mismatch, -1.0 V      | at most 60 mV    | 57.6 mV   | goal             | schematic        | met    |
| pump capacity at -1.0 V, 1.62 V        | at least 25 uA   | 35.41 uA  | slow, 70 C       | extracted core   | met    |
| supply current, -0.5 V, 1 uA           | at most 9 uA     | 4.664 uA  | typical          | extracted core   | met    |
| supply current, stretch                | at most 5 uA     | 4.664 uA  | typical          | extracted core   | met    |
| VBB start-up after a 10 us ramp        | at most 30 us    | 13.51 us  | slow             | extracted core   | met    |
| bias start-up after the ramp           | at most 30 us    | 6.07 us   | fast             | extracted core   | met    |
| ripple, -1.0 V, 20 uA                  | at most 80 mV    | 46.0 mV   | fast             | extracted core   | met    |
| level at 1.2 V, 5 uA                   | -0.55 to -0.45 V | -0.4937 V | typical          | extracted core   | met    |
| level at 1.0 V, 1 uA, stretch          | -0.55 to -0.45 V | none      | typical          | extracted core   | missed |
| model against transistors, -1.0 V      | at most 20 mV    | 2.88 mV   | typical          | model, extracted | met    |
| logic bench failures                   | 0                | 0         | Icarus           | logic, model     | met    |
| logic reset, unknown outputs           | 0                | 0         | Icarus           | logic            | met    |
| logic route violations                 | 0                | 0         | flow             | logic            | met    |
| logic setup slack, 5% derate           | at least 0 ns    | 77.70 ns  | flow, slow       | logic            | met    |
| logic hold slack, 5% derate            | at least 0 ns    | 0.094 ns  | flow, fast       | logic            | met    |

The project's own rows stand as follows. The junction rows take every
pump junction and the clamp p+ of each boosted node.

| Row                                     | Limit            | Worst     | Corner        | Source           | Status |
|-----------------------------------------|------------------|-----------|---------------|------------------|--------|
| junction forward bias, capacity         | at most 300 mV   | 236 mV    | slow          | extracted core   | met    |
| junction forward bias, regulation       | at most 300 mV   | 238 mV    | slow          | extracted core   | met    |
| junction forward bias, supply           | at most 300 mV   | 221 mV    | typical       | extracted core   | met    |
| junction forward bias, clock stop       | at most 300 mV   | 236 mV    | slow, -1.0 V  | extracted core   | met    |
| junction forward bias, first burst      | at most 300 mV   | 260 mV    | fast          | extracted core   | met    |
| junction forward bias, restart          | at most 300 mV   | 236 mV    | slow, -1.0 V  | extracted core   | met    |
| junction forward bias, whole restart    | at most 300 mV   | 275 mV    | fast          | extracted core   | met    |
| junction forward bias, start-up         | at most 300 mV   | 238 mV    | slow          | extracted core   | met    |
| junction forward bias, open circuit     | at most 300 mV   | 218 mV    | typical       | extracted core   | met    |
| thin-oxide device voltage               | at most 1.98 V   | 2.165 V   | fast          | extracted core   | missed |
| thick-oxide device voltage              | at most 5.5 V    | 3.091 V   | fast          | extracted core   | met    |
| shortest phase pulse, edge sweep        | at least 20 ns   | 20.95 ns  | slow          | schematic        | met    |
| half cycles started and reversed        | 0                | 0         | every corner  | schematic        | met    |
| well model charge balance               | at most 25 nA    | 6.6 nA    | slow          | schematic        | met    |
| whole cycles, first 1 uA window         | at least 3       | 4         | fast          | extracted core   | met    |
| whole cycles, last 1 uA window          | at least 3       | 3         | fast          | extracted core   | met    |
| range switch resistance                 | at most 3 kOhm   | 1150 Ohm  | slow          | schematic        | met    |
| divider current at -1.0 V               | at most 1.5 uA   | 1.448 uA  | slow          | schematic        | met    |
| comparator delay, 0.05 mV/ns ramp       | at most 50 ns    | 99.97 ns  | slow          | schematic        | missed |
| half cycles per one-edge burst          | exactly 1        | 1         | every corner  | extracted core   | met    |
| restart after det rises                 | at most 50 ns    | 59.6 ns   | slow          | extracted core   | missed |
| bias cell start-up, alone               | at most 30 us    | 6.07 us   | fast          | schematic        | met    |
| model level, -0.5 V, 1 uA               | -0.55 to -0.45 V | -0.5047 V | fast          | model            | met    |
| model level, -1.0 V, 20 uA              | -1.06 to -0.94 V | -0.9922 V | slow          | model            | met    |
| ready set before the range change       | at least 1       | 1         | every corner  | extracted, logic | met    |
| ready after the range change            | 15 to 30 us      | 16.3 us   | slow          | extracted, logic | met    |
| detector noise, -0.5 V                  | at most 1875 uV  | 707 uV    | fast          | schematic        | met    |
| detector noise, -1.0 V                  | at most 2500 uV  | 968 uV    | fast          | schematic        | met    |
| logic ready in reset                    | at most 180 mV   | 0.001 mV  | slow          | schematic        | met    |
| logic standby current                   | at most 200 nA   | 629.9 nA  | slow          | schematic        | missed |

The thin-oxide devices see more than the specification's 1.8 V at every
corner: 1.830 V at slow, 1.969 V at typical and 2.165 V at fast (stress
bench), and more than 1.8 V during the start-up from the supply ramp too.
The row's own limit, 1.98 V, the top of the supply range, is met at
typical and slow only. At fast the supply is 1.98 V itself, so any inner
node of a stacked gate kicked past a rail exceeds it; three recorded
attempts are in out_of_reach/. The edge-sweep and stress benches hold the clock generator
as schematics; the stress bench holds the extracted pump core.

The supply current at -1.0 V and 20 uA (idd_1v0_20ua_ua, regulation bench,
not a row) is 40.10 uA at typical, 43.34 uA at fast and 43.42 uA at slow;
it was 32.29 uA at typical before the parked sequence and the redesigned
pump core. The open-circuit level at 1.2 V, typical, is 0.851 VDD
(-1.0213 V, open-circuit bench at vdd 1.2 V, extracted core), against
0.855 VDD before and 0.964 VDD with the first cut.

The drawn pump core has its own configuration, signoff/pump_core.toml,
which ends SIGNOFF PASS in the same run: zero DRC errors in KLayout's deck
and Magic's full rules, an LVS match, its area of 10,442 um2 against a
budget of 10,500 um2, and its capacity bench on the core alone. The run of
signoff/tonwell.toml ends SIGNOFF OPEN, and every row that is missed or
not built stands in signoff/pending with its figure. The planted fault of
the clk1 and clk2 pre-driver stands there too, because its row is already
missed at fast; at slow and typical it turns the row's 1.98 V limit from
met to failed.
The block figures at the crossed corners are in doc/crossed_corners.rst.

## 3. Use

The main job is the regulation transient of the whole circuit at the typical
corner, which prints its segment levels, the ripple and the supply current
at -1.0 V and 20 uA:

    make sim

It builds the netlists, the pump core's GDS and the control logic, runs
for about 19 minutes with every core busy (the typical regulation run of
the CI run in section 2 took 1115 s; it was not timed alone), and ends
with status 0 whenever the simulation ran. A row that the run misses is
printed as a plain line (`main job misses row ...`); only a run that fails
to simulate ends with an error.

The tests and sign-off run with:

    make test

It builds every netlist from its schematic and the pump core's GDS from
layout/pump_core.tcl, runs the control logic through the stock OpenROAD
flow (`make flow`, about 2.5 minutes on two threads, into build/flow/ and
build/netlist/ctrl.spice), compiles its Icarus image for ngspice's d_cosim
(`make cosim`, build/cosim/ctrl.vvp), runs the known-answer tests of the
measurement scripts (`tclsh tests/run.tcl`), runs `signoff run` on each
configuration in signoff/ and prints signoff/pending. Only SIGNOFF PASS is
signed off. A run whose failures all stand in signoff/pending ends SIGNOFF
OPEN.

The benches of signoff/tonwell.toml took the times in the next table in
the CI run of section 2 (8 cores, every core busy, one ngspice thread a
run); the whole CI run took 2128 s.

| Bench        | Runs | Longest run | Sum of runs |
|--------------|------|-------------|-------------|
| regulation   | 3    | 1470 s      | 3543 s      |
| startup      | 3    | 797 s       | 2085 s      |
| clockstop    | 6    | 201 s       | 1174 s      |
| ctrl         | 3    | 319 s       | 854 s       |
| lowsupply    | 2    | 478 s       | 799 s       |
| edgesweep    | 3    | 195 s       | 573 s       |
| stress       | 3    | 171 s       | 493 s       |
| restart      | 6    | 94 s        | 473 s       |
| model        | 3    | 173 s       | 420 s       |
| capacity     | 5    | 91 s        | 416 s       |
| opencircuit  | 1    | 328 s       | 328 s       |
| supply       | 1    | 321 s       | 321 s       |
| firstburst   | 3    | 97 s        | 279 s       |
| restartwhole | 3    | 90 s        | 256 s       |
| clkgen       | 3    | 64 s        | 187 s       |
| detector     | 93   | 14 s        | 795 s       |
| others       | 15   | 9 s         | 50 s        |

The planted faults took 319 s more, and `make longstop` takes about two
minutes.

The following targets are run by hand and are not part of CI.

| Target                 | What it does                                                                                         |
|------------------------|------------------------------------------------------------------------------------------------------|
| `make layout`          | draws the pump core in Magic, writes build/gds/pump_core.gds                                         |
| `make layout-png`      | renders doc/pump_core_layout.png from the GDS with KLayout's Python                                  |
| `make crossed`         | runs each block's shortest bench at eight crossed corners (doc/crossed_corners.rst)                  |
| `make plots`           | runs the datasheet curves' benches, writes doc/*.png and doc/plots.txt                               |
| `make model-startup`   | model record: vdd and vref ramp over 1 ms, 20 uA (doc/records/model_startup.txt)                     |
| `make model-clockloss` | model record: bench clock lost for 100 us at -1.0 V, 1 uA (doc/records/model_clockloss.txt)          |
| `make model-loadsteps` | model record: load steps between 1 and 20 uA in both ranges (doc/records/model_loadsteps.txt)        |
| `make model-params`    | renews model/tonwell_typical.svh from a typical run of the model bench                               |
| `make clock-absent`    | whole circuit with the clock held low from -1.0 V, 0 and 1 uA (doc/datasheet.rst, section 8)         |
| `make longstop`        | clock generator and pump core, 300 ms clock stop and restart at fast (doc/records/longstop_fast.txt) |
| `make clkgen-split`    | Netgen comparison of the split clock generator against the flat sheet (doc/records/clkgen_split.txt) |

## 4. Tools

The project needs the following tools on PATH: `signoff` (the sign-off
command, which runs the benches at each corner, checks the drawn core's
DRC and LVS and judges every row), ngspice, xschem, magic, tclsh, make,
Icarus Verilog (iverilog and vvp), the OpenROAD flow scripts under
`$FLOW_HOME` with Yosys, OpenROAD and KLayout, and the sky130A kit under
`$PDK_ROOT`. `make layout-png` uses KLayout's Python
module under `$PYTHON_EXE`, and `make plots` uses ngspice's `gnuplot`
command with gnuplot. `.ci/run` installs tcl, make and gnuplot-nox from
Debian's packages where they are missing.

## 5. Files

| Path          | Contents                                                                                   |
|---------------|--------------------------------------------------------------------------------------------|
| cells/        | xschem leaf schematics                                                                     |
| spice/        | levels above the leaves, the pump core's well junctions and the estimated wire loads       |
| layout/       | the pump core's Magic script and the picture script                                        |
| rtl/          | the control logic in SystemVerilog                                                         |
| model/        | the real-number model of VBB and its typical parameter file, written by benches/model.tcl  |
| flow/         | the control logic's ORFS configuration, constraints, power grid and netlist script         |
| benches/      | ngspice decks, one a bench, and their Tcl post scripts                                     |
| measure/      | Tcl measurement scripts                                                                    |
| tests/        | known-answer tests (run.tcl), their cases and the planted faults                           |
| signoff/      | sign-off configurations, the locked limits, the pending list                               |
| out_of_reach/ | one record an attempt at a row left unmet: what changed, the run, the figure               |
| crossed/      | the crossed-corner configuration, its make rules and summary                               |
| plots/        | the generator of the datasheet curves                                                      |
| doc/          | design review, design notes, crossed-corner results, layout picture, curves, model records |
