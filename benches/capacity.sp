* capacity -- clock generator and pump core into VBB held at -1.0 V
* ---------------------------------------------------------------------------
* capacity.sp -- pump capacity, clocked continuously
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice
.param vhold=-1.0

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
rdet    vdd    det    1k

* ---------------------------------------------------------------------------
* Pump and held well
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
vwell   vbb    0      {vhold}

.save v(vdd) i(vwell) i(vdd) v(vbb)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.tran 1n 3u 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata capacity.txt v(vbb) v(vdd) i(vwell) i(vdd)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.endc
.end
