* supply -- whole Tonwell at -0.5 V and 1 uA, supply current
* ---------------------------------------------------------------------------
* supply.sp -- supply current over whole bursts
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vrefsrc vrefs  0      {vref}
rref    vrefs  vref   1k
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
rrange  0      range  1k

* ---------------------------------------------------------------------------
* Well load, 1 uA
* ---------------------------------------------------------------------------
cwell   vbb    0      200p
bload   0      vbb    i = 1e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

xtop    vdd 0 vbb vref clk range tonwell

.ic v(vbb) = -0.5
.save v(vbb) v(vdd) i(vdd) v(xtop.det)
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.fol_a) v(xtop.xpump.fol_b) v(xtop.xpump.wg_a) v(xtop.xpump.wg_b)
+ v(xtop.pwell_a) v(xtop.pwell_b) v(xtop.nwell_a) v(xtop.nwell_b)
.tran 1n 30u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply.txt v(vbb) v(vdd) i(vdd) v(xtop.det)
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.fol_a) v(xtop.xpump.fol_b) v(xtop.xpump.wg_a) v(xtop.xpump.wg_b)
+ v(xtop.pwell_a) v(xtop.pwell_b) v(xtop.nwell_a) v(xtop.nwell_b)
.endc
.end
