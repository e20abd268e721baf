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
 clk (10 MHz) --> clkgen --clk1..clk4--> pump_core --> vbb --> 200 pF p-well, 1-20 uA leakage
                    ^ det                                 |
                    |                                     v
 bias --ibias--> comparator <--tap-- divider <-- vref (1.0 V), range
```

| Block      | View              | Function                                                        |
|------------|-------------------|-----------------------------------------------------------------|
| pump_core  | cells/pump_core.sch | two-phase pump, 4.0 pF MIMs, switched transfer and precharge wells |
| clkgen     | cells/clkgen.sch  | Schmitt input, det sampled at both clock edges, four phases     |
| divider    | cells/divider.sch | res_high_po string from vref to vbb, LVT range switch           |
| comparator | cells/comparator.sch | hysteretic comparator, PMOS input at 0 V                      |
| bias       | cells/bias.sch    | beta multiplier with start-up, 0.25 uA                          |
| detector   | spice/detector.spice | divider and comparator                                       |
| tonwell    | spice/tonwell.spice | top level; estimated wire loads in spice/wires.spice          |

The top level `tonwell` has the ports in the next table. The control logic
(rst_n, ready) is not built yet.

| Port  | Direction | Range                        | Function                       |
|-------|-----------|------------------------------|--------------------------------|
| vdd   | supply    | 1.62 to 1.98 V               | core supply                    |
| vss   | ground    | 0 V                          | ground, substrate              |
| vbb   | output    | -0.5 V or -1.0 V             | p-well bias                    |
| vref  | input     | 1.0 V, 1 kOhm source         | bench reference, at most 1.5 uA |
| clk   | input     | vdd swing, 10 MHz            | bench clock                    |
| range | input     | vdd swing, static            | 0 selects -0.5 V, 1 selects -1.0 V |

## 2. Results

RESULTS

## 3. Use

The main job is the regulation transient of the whole circuit at the typical
corner, which prints its segment levels and the ripple:

    make sim

The tests and sign-off run with:

    make test

It builds every netlist from its schematic, runs the known-answer tests of
the measurement scripts (`tclsh tests/run.tcl`), runs `signoff run` on each
configuration in signoff/ and prints signoff/pending. Only SIGNOFF PASS is
signed off. A run whose failures all stand in signoff/pending ends SIGNOFF
OPEN.

## 4. Tools

The project needs the following tools on PATH: `signoff` (the sign-off
command, which runs the benches at each corner and judges every row),
ngspice, xschem, tclsh, make and the sky130A kit under `$PDK_ROOT`.
`.ci/run` installs tcl and make from Debian's packages where they are
missing.

## 5. Files

| Path     | Contents                                                    |
|----------|-------------------------------------------------------------|
| cells/   | xschem leaf schematics                                      |
| spice/   | levels above the leaves and the estimated wire loads        |
| benches/ | ngspice decks, one a bench, and their Tcl post scripts      |
| measure/ | Tcl measurement scripts                                     |
| tests/   | known-answer tests (run.tcl) and their cases                |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| doc/     | design review and design notes                              |
