* pump -- pump core alone, six phases from the bench, VBB held at -1.0 V
* ---------------------------------------------------------------------------
* pump.sp -- pump core capacity with bench phases
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wells.spice

* ---------------------------------------------------------------------------
* Phases
* ---------------------------------------------------------------------------
* One 100 ns cycle in the order of the clock generator: clk4 rises at 0,
* clk2 is low from 3 to 28 ns for the precharge of pump_b, clk4 falls at
* 31 ns, and the same with a and b exchanged from 50 ns. clk7 and clk8 fall
* with the rise of their pump node and rise 0.5 ns ahead of its fall. Edges
* are 1 ns, through 100 Ohm for the pump phases and 500 Ohm for the others,
* as from the clock generator.
vph1  s1  0  pulse({vdd} 0 53n   1n 1n 24n 100n)
vph2  s2  0  pulse({vdd} 0 3n    1n 1n 24n 100n)
vph3  s3  0  pulse(0 {vdd} 50n   1n 1n 30n 100n)
vph4  s4  0  pulse(0 {vdd} 0     1n 1n 30n 100n)
vph7  s7  0  pulse({vdd} 0 50n   1n 1n 29.5n 100n)
vph8  s8  0  pulse({vdd} 0 0     1n 1n 29.5n 100n)
rph1  s1  clk1  500
rph2  s2  clk2  500
rph3  s3  clk3  100
rph4  s4  clk4  100
rph7  s7  clk7  500
rph8  s8  clk8  500
vdd   vdd 0     {vdd}

* ---------------------------------------------------------------------------
* Pump and held well
* ---------------------------------------------------------------------------
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
vwell   vbb    0      -1.0

.save v(vdd) i(vwell) v(vbb)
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
wrdata pump.txt v(vbb) v(vdd) i(vwell)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.endc
.end
