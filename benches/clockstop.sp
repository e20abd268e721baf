* clockstop -- clock generator and pump core, bench clock stopped for 20 us
* ---------------------------------------------------------------------------
* clockstop.sp -- well junctions across a clock stop and restart
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice
.param vhold=-1.0

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* The bench clock runs for 2 us, stops low for 20 us and runs again. The
* boosted gate nodes leak towards 0 V while it is stopped, so the first
* edges after the restart start from the leaked state.
vdd      vdd    0      {vdd}
vclkunit clku   0      pulse(0 1 0 1n 1n 49n 100n)
vrun     run    0      pwl(0 1 1.99u 1 1.991u 0 21.99u 0 21.991u 1)
bclk     clks   0      v = {vdd} * v(clku) * v(run)
rclk     clks   clk    1k
rdet     vdd    det    1k

* ---------------------------------------------------------------------------
* Pump and held well
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
vwell   vbb    0      {vhold}

.save v(vdd) v(vbb) v(run)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.tran 1n 25u 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clockstop.txt v(vbb) v(vdd) v(run)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.endc
.end
