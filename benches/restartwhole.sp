* restartwhole -- whole Tonwell restarting from a VBB drifted above ground
* ---------------------------------------------------------------------------
* restartwhole.sp -- pump junctions at a restart after a 20 us clock stop
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* vdd and vref are settled, the range is -1.0 V and the bench clock resumes
* with its first edge at 50 ns.
vdd      vdd    0      {vdd}
vrefsrc  vrefs  0      {vref}
rref     vrefs  vref   1k
vclksrc  clks   0      pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk     clks   clk    1k
rrange   vdd    range  1k

* ---------------------------------------------------------------------------
* Well load, 20 uA
* ---------------------------------------------------------------------------
cwell    vbb    0      200p
bload    0      vbb    i = 20e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

* The control logic is not in the restart path, so it is left out as in
* the start-up bench.
xtop     vdd 0 vbb vref clk range det tonwell_analog

* ---------------------------------------------------------------------------
* State after a 20 us stop
* ---------------------------------------------------------------------------
* The divider current has lifted VBB, the p-wells and both pump nodes to
* +20 mV, and the boosted nodes rest at 0 V.
.ic v(vbb)=0.02 v(xtop.pwell_a)=0.02 v(xtop.pwell_b)=0.02
+   v(xtop.nwell_a)=0 v(xtop.nwell_b)=0
+   v(xtop.xpump.pump_a)=0.02 v(xtop.xpump.pump_b)=0.02
+   v(xtop.xpump.gate_a)=0 v(xtop.xpump.gate_b)=0 v(xtop.xpump.wg_a)=0 v(xtop.xpump.wg_b)=0
+   v(xtop.xclkgen.qa)=0 v(xtop.xclkgen.qb)=0 v(xtop.xclkgen.xphase.phase)=0
+   v(xtop.xclkgen.xtogglea.m1)={vdd} v(xtop.xclkgen.xtoggleb.m1)={vdd}
+   v(xtop.xclkgen.xsamplea.s)=0 v(xtop.xclkgen.xsamplea.s_b)={vdd}
+   v(xtop.xclkgen.xsampleb.s)=0 v(xtop.xclkgen.xsampleb.s_b)={vdd}

.save v(vdd) v(vbb) v(clk) v(det)
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.wg_a) v(xtop.xpump.wg_b)
+ v(xtop.pwell_a) v(xtop.pwell_b) v(xtop.nwell_a) v(xtop.nwell_b)
.tran 1n 3u 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata restartwhole.txt v(vbb) v(vdd) v(clk) v(det)
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.wg_a) v(xtop.xpump.wg_b)
+ v(xtop.pwell_a) v(xtop.pwell_b) v(xtop.nwell_a) v(xtop.nwell_b)
.endc
.end
