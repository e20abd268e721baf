* ---------------------------------------------------------------------------
* tonwell.spice -- Tonwell VBB generator top level
* ---------------------------------------------------------------------------

.include wires.spice
.include detector.spice

.subckt tonwell vdd vss vbb vref clk range
xbias    ibias vdd vss                      bias
xdet     vref range vbb det ibias vdd vss   detector
xclkgen  clk det clk1 clk2 clk3 clk4 vdd vss clkgen
xpump    clk1 clk2 clk3 clk4 vbb vdd vss    pump_core
xwires   clk1 clk2 clk3 clk4 det ibias vbb vss tonwell_wires
.ends tonwell
