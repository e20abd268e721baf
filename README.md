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
```

| Block      | View                                      | Function                                                                             |
|------------|-------------------------------------------|--------------------------------------------------------------------------------------|
| pump_core  | cells/pump_core.sch, layout/pump_core.tcl | two-phase pump, 4.0 pF MIMs, switched wells with boosted follower gates; drawn       |
| wells      | spice/wells.spice                         | the pump core's well junctions, beside the core                                      |
| clkgen     | cells/clkgen.sch                          | Schmitt input, det sampled at both clock edges, four phases and four follower clocks |
| divider    | cells/divider.sch                         | res_high_po string from vref to vbb, LVT range switch                                |
| comparator | cells/comparator.sch                      | hysteretic comparator, PMOS input at 0 V                                             |
| bias       | cells/bias.sch                            | beta multiplier with start-up, 0.25 uA                                               |
| detector   | spice/detector.spice                      | divider and comparator                                                               |
| tonwell    | spice/tonwell.spice                       | top level; estimated wire loads between blocks in spice/wires.spice                  |
| ctrl       | rtl/ctrl.sv, flow/                        | control logic, ready flag and own clock gate; routed on sky130_fd_sc_hd              |

The pump core is drawn by one Magic script. Its four wells are ports, and
their junctions (p-well to deep n-well, substrate to n-well, substrate to
deep n-well) sit in spice/wells.spice with the areas that the script
prints, so LVS compares the core alone. Each switched-well follower takes
its gate from a boosted node driven in phase with its own pump node by one
of the clock generator's follower clocks (clk5 to clk8), so no follower
conducts while its pump node sits on the far side of its well's rail.
Every bench simulates the extracted core (capacitance only); the other
blocks are schematics with estimated wire loads.

The top level `tonwell` has the ports in the next table. The control logic
(rst_n, ready) is built and routed as its own block, `ctrl`, and is not yet
part of `tonwell`.

| Port  | Direction | Range                | Function                           |
|-------|-----------|----------------------|------------------------------------|
| vdd   | supply    | 1.62 to 1.98 V       | core supply                        |
| vss   | ground    | 0 V                  | ground, substrate                  |
| vbb   | output    | -0.5 V or -1.0 V     | p-well bias                        |
| vref  | input     | 1.0 V, 1 kOhm source | bench reference, at most 1.5 uA    |
| clk   | input     | vdd swing, 10 MHz    | bench clock                        |
| range | input     | vdd swing, static    | 0 selects -0.5 V, 1 selects -1.0 V |

The control logic synchronises det in two flip-flops and raises `ready` once
the divider has settled and det has been seen high and then low. After reset
or a change of range it ignores det for 100 clock cycles (10 us, a little
over four of the divider's 2.3 us time constants). Once ready is set, a kit
clock-gate cell (sky130_fd_sc_hd__dlclkp_1) stops the block's own clock. The
raw range pin reaches the gate, so a range change restarts the clock and
clears ready, as does rst_n (asynchronous, active low). ready is not in the
regulation path. The block has the ports in the next table.

| Port  | Direction | Function                                           |
|-------|-----------|----------------------------------------------------|
| clk   | input     | bench clock, 10 MHz                                |
| rst_n | input     | reset, asynchronous, active low                    |
| range | input     | range pin, watched with the clock stopped          |
| det   | input     | detector output, high while VBB is above its level |
| ready | output    | VBB has reached the selected level                 |
| vdd   | supply    | core supply                                        |
| vss   | ground    | ground                                             |

## 2. Results

The figures below come from the run `signoff run signoff/tonwell.toml` of
`.ci/run` on 2026-12-20, on a clean clone of these sources, unless a row
names another run. Each gives the worst value over the corners that the
row names (typical tt 1.80 V 25 C, slow ss 1.62 V 0 C, fast ff 1.98 V
70 C). The pump core is simulated from its extracted layout (capacitance
only) with its well junctions beside it; the other blocks are schematics
with estimated wire loads. The level-mismatch and sigma rows come from the
detector bench, which holds no pump core. Every bench runs at ngspice
reltol 1e-4.

The specification's rows stand as follows.

| Row                           | Limit            | Worst     | Where            | Status                |
|-------------------------------|------------------|-----------|------------------|-----------------------|
| regulation, segments in band  | at least 4       | 4         | every corner     | met                   |
| level, -0.5 V range           | -0.55 to -0.45 V | -0.5128 V | fast, 1 uA       | met                   |
| level, -1.0 V range           | -1.06 to -0.94 V | -1.0081 V | fast, 1 uA       | met                   |
| level with mismatch, -0.5 V   | at most 50 mV    | 44.4 mV   | goal             | met                   |
| level with mismatch, -1.0 V   | at most 60 mV    | 51.1 mV   | goal             | met                   |
| trip sigma, -0.5 V            | at most 16.7 mV  | 10.5 mV   | slow, 30 samples | met                   |
| trip sigma, -1.0 V            | at most 20 mV    | 14.3 mV   | slow, 30 samples | met                   |
| pump capacity at -1.0 V       | at least 25 uA   | 41.44 uA  | slow, 70 C       | met                   |
| supply current                | at most 9 uA     | 4.261 uA  | typical          | met                   |
| supply current, stretch       | at most 5 uA     | 4.261 uA  | typical          | met                   |
| VBB start-up                  | at most 30 us    | 12.71 us  | slow             | met                   |
| bias start-up                 | at most 30 us    | 6.07 us   | fast             | met                   |
| ripple, -1.0 V, 20 uA         | at most 80 mV    | 56.2 mV   | fast             | met                   |
| level at 1.2 V, 5 uA          | -0.55 to -0.45 V | -0.4953 V | typical          | met                   |
| level at 1.0 V, 1 uA, stretch | -0.55 to -0.45 V | none      | typical          | missed, the run stops |
| model agreement               | at most 20 mV    | 3.05 mV   | typical          | met, signoff sim      |
| logic bench failures          | exactly 0        | 0         | Icarus, model    | met, signoff sim      |
| logic reset, unknown outputs  | exactly 0        | 0         | Icarus           | met, signoff sim      |
| logic route violations        | exactly 0        | 0         | flow run         | met, signoff sim      |
| logic setup slack, 5% derate  | at least 0 ns    | 77.71 ns  | slow, flow run   | met, signoff sim      |
| logic hold slack, 5% derate   | at least 0 ns    | 0.095 ns  | fast, flow run   | met, signoff sim      |

The project's own rows hold as follows.

| Row                               | Limit            | Worst     | Where        | Status           |
|-----------------------------------|------------------|-----------|--------------|------------------|
| junction forward bias, capacity   | at most 300 mV   | 198 mV    | fast         | met              |
| junction forward bias, regulation | at most 300 mV   | 247 mV    | slow         | met              |
| junction forward bias, supply     | at most 300 mV   | 243 mV    | typical      | met              |
| junction forward bias, clock stop | at most 300 mV   | 248 mV    | slow, -0.5 V | met              |
| well model charge balance         | at most 25 nA    | 6.6 nA    | slow         | met              |
| whole cycles, first 1 uA window   | at least 3       | 3         | fast         | met              |
| whole cycles, last 1 uA window    | at least 3       | 5         | fast         | met              |
| range switch resistance           | at most 3 kOhm   | 1150 Ohm  | slow         | met              |
| divider current at -1.0 V         | at most 1.5 uA   | 1.448 uA  | slow         | met              |
| comparator delay, 0.05 mV/ns ramp | at most 50 ns    | 100.0 ns  | slow         | missed           |
| half cycles per one-edge burst    | exactly 1        | 1         | every corner | met              |
| restart after det rises           | at most 50 ns    | 55.7 ns   | slow         | missed           |
| bias cell start-up, alone         | at most 30 us    | 6.07 us   | fast         | met              |
| model level, -0.5 V, 1 uA         | -0.55 to -0.45 V | -0.5049 V | typical      | met, signoff sim |
| model level, -1.0 V, 20 uA        | -1.06 to -0.94 V | -0.9927 V | slow         | met, signoff sim |

The drawn pump core has its own configuration, signoff/pump_core.toml,
which ends SIGNOFF PASS: zero DRC errors in KLayout's deck and Magic's full
rules, an LVS match of 32 devices and 15 ports, its area of 9,234 um2
(95.7 by 96.5 um) against a budget of 10,500 um2, and a capacity of
41.2 uA at ss (extracted, eight bench phases, VBB held at -1.0 V). The
planted layout fault, the n-well strip between the two transfer p-wells
left out, is caught by LVS.

The regulation bench also prints the supply current at -1.0 V and 20 uA,
averaged over whole ripple cycles: 32.33 uA at typical, 34.45 uA at slow
and 33.50 uA at fast, a current efficiency of 58 to 62%. A deck of the
first cut's review, averaging from 10 to 30 us, gave 30.1, 31.1 and
40.4 uA there. Every row that is missed or not built stands in signoff/pending
with its reason, and the run ends SIGNOFF OPEN. The block figures at the
crossed corners are in doc/crossed_corners.rst.

## 3. Use

The main job is the regulation transient of the whole circuit at the typical
corner, which prints its segment levels, the ripple and the supply current
at -1.0 V and 20 uA:

    make sim

It builds the netlists and the pump core's GDS, runs for about 21 minutes
with every core busy (the typical regulation run of CI; it was not timed
alone), and ends with status 0 whenever the
simulation ran. A row that the run misses is printed as a plain line
(`main job misses row ...`); only a run that fails to simulate ends with an
error.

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

The following targets are run by hand and are not part of CI.

| Target                 | What it does                                                                                  |
|------------------------|-----------------------------------------------------------------------------------------------|
| `make layout`          | draws the pump core in Magic, writes build/gds/pump_core.gds                                  |
| `make layout-png`      | renders doc/pump_core_layout.png from the GDS with KLayout's Python                           |
| `make crossed`         | runs each block's shortest bench at eight crossed corners (doc/crossed_corners.rst)           |
| `make plots`           | runs the datasheet curves' benches, writes doc/*.png and doc/plots.txt                        |
| `make model-startup`   | model record: vdd and vref ramp over 1 ms, 20 uA (doc/records/model_startup.txt)              |
| `make model-clockloss` | model record: bench clock lost for 100 us at -1.0 V, 1 uA (doc/records/model_clockloss.txt)   |
| `make model-loadsteps` | model record: load steps between 1 and 20 uA in both ranges (doc/records/model_loadsteps.txt) |
| `make model-params`    | renews model/tonwell_typical.svh from a typical run of the model bench                        |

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

| Path     | Contents                                                                                   |
|----------|--------------------------------------------------------------------------------------------|
| cells/   | xschem leaf schematics                                                                     |
| spice/   | levels above the leaves, the pump core's well junctions and the estimated wire loads       |
| layout/  | the pump core's Magic script and the picture script                                        |
| rtl/     | the control logic in SystemVerilog                                                         |
| model/   | the real-number model of VBB and its typical parameter file, written by benches/model.tcl  |
| flow/    | the control logic's ORFS configuration, constraints, power grid and netlist script         |
| benches/ | ngspice decks, one a bench, and their Tcl post scripts                                     |
| measure/ | Tcl measurement scripts                                                                    |
| tests/   | known-answer tests (run.tcl), their cases and the planted faults                           |
| signoff/ | sign-off configurations, the locked limits, the pending list                               |
| crossed/ | the crossed-corner configuration, its make rules and summary                               |
| plots/   | the generator of the datasheet curves                                                      |
| doc/     | design review, design notes, crossed-corner results, layout picture, curves, model records |
