* firstburst -- clock generator and pump core, first burst from the idle zero state
* ---------------------------------------------------------------------------
* firstburst.sp -- pump junctions from the idle zero state
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* vdd is settled and det is high from the start; the first clock edge comes
* at 50 ns, so the state at 0 is the idle one that the .ic sets below.
vdd     vdd    0      {vdd}
vclksrc clks   0      pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk    clks   clk    1k
rdet    vdd    det    1k

* ---------------------------------------------------------------------------
* Pump and well load, 20 uA
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
cwell   vbb    0      200p
bload   0      vbb    i = 20e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

* ---------------------------------------------------------------------------
* Idle zero state
* ---------------------------------------------------------------------------
* Every boosted node, pump node and well at 0 V, and the clock generator
* parked.
.ic v(vbb)=0 v(pwell_a)=0 v(pwell_b)=0 v(nwell_a)=0 v(nwell_b)=0
+   v(xpump.pump_a)=0 v(xpump.pump_b)=0
+   v(xpump.gate_a)=0 v(xpump.gate_b)=0 v(xpump.wg_a)=0 v(xpump.wg_b)=0
+   v(xclkgen.qa)=0 v(xclkgen.qb)=0 v(xclkgen.xphase.phase)=0
+   v(xclkgen.xtogglea.m1)={vdd} v(xclkgen.xtoggleb.m1)={vdd}
+   v(xclkgen.xsamplea.s)=0 v(xclkgen.xsamplea.s_b)={vdd}
+   v(xclkgen.xsampleb.s)=0 v(xclkgen.xsampleb.s_b)={vdd}

.save v(vdd) v(vbb) v(clk)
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
wrdata firstburst.txt v(vbb) v(vdd) v(clk)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.endc
.end
