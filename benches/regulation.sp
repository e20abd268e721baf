* regulation -- whole Tonwell: load steps and a range change
* ---------------------------------------------------------------------------
* regulation.sp -- whole-circuit regulation transient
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
vrange  ranges 0      pwl(0 0 40u 0 40.001u {vdd})
rrange  ranges range  1k

* ---------------------------------------------------------------------------
* Well load
* ---------------------------------------------------------------------------
* Sink current in uA: 1, 20 from 32 us, 1 again from 52 us. It falls to
* zero as VBB nears 0 V, so the bench never drives the well positive.
cwell   vbb    0      200p
vload   loadua 0      pwl(0 1 32u 1 32.001u 20 52u 20 52.001u 1)
bload   0      vbb    i = v(loadua) * 1e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

* ---------------------------------------------------------------------------
* Segment windows
* ---------------------------------------------------------------------------
* 1: -0.5 V, 1 uA   2: -0.5 V, 20 uA   3: -1.0 V, 20 uA   4: -1.0 V, 1 uA
* Each 1 uA window is sized for three ripple cycles; the first holds only
* two at fast, which signoff/pending lists.
vseg    seg    0      pwl(0 0 4u 0 4.001u 1 32u 1 32.001u 0 34u 0 34.001u 2
+                         40u 2 40.001u 0 45u 0 45.001u 3 52u 3 52.001u 0
+                         56u 0 56.001u 4 80u 4)
rseg    seg    0      1meg

xtop    vdd 0 vbb vref clk range tonwell

.ic v(vbb) = -0.5
.save v(vbb) v(vdd) v(seg) v(xtop.det)
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.pwell_a) v(xtop.xpump.pwell_b) v(xtop.xpump.nwell_a) v(xtop.xpump.nwell_b)
.tran 1n 80u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulation.txt v(vbb) v(vdd) v(seg) v(xtop.det)
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.pwell_a) v(xtop.xpump.pwell_b) v(xtop.xpump.nwell_a) v(xtop.xpump.nwell_b)
.endc
.end
