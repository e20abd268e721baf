* ---------------------------------------------------------------------------
* tonwell.spice -- Tonwell VBB generator top level
* ---------------------------------------------------------------------------

.include wires.spice
.include wells.spice
.include clkgen.spice
.include detector.spice

* ---------------------------------------------------------------------------
* Analog blocks
* ---------------------------------------------------------------------------
* det leaves as a port, so the control logic can sit beside these blocks
* as kit standard cells (tonwell) or in Icarus (tonwell_cosim.spice).

.subckt tonwell_analog vdd vss vbb vref clk range det
xbias    ibias vdd vss                      bias
xdet     vref range vbb det ibias vdd vss   detector
xclkgen  clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd vss clkgen
xpump    clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd vss
+        pwell_a pwell_b nwell_a nwell_b    pump_core
xwells   pwell_a pwell_b nwell_a nwell_b vdd vss pump_wells
xwires   clk1 clk2 clk3 clk4 clk7 clk8 det ibias vbb vss tonwell_wires
.ends tonwell_analog

* ---------------------------------------------------------------------------
* Whole circuit
* ---------------------------------------------------------------------------

.subckt tonwell vdd vss vbb vref clk range rst_n ready
xanalog  vdd vss vbb vref clk range det     tonwell_analog
xctrl    clk det range ready rst_n vdd vss  ctrl
.ends tonwell
