* regulation -- whole Tonwell: load steps and a range change
* ---------------------------------------------------------------------------
* regulation.sp -- whole-circuit regulation transient
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice
.include $ROOT/spice/tonwell_cosim.spice
.model ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl.vvp"]

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vrefsrc vrefs  0      {vref}
rref    vrefs  vref   1k
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
vrange  ranges 0      pwl(0 0 52u 0 52.001u {vdd})
rrange  ranges range  1k
vrstsrc rsts   0      pwl(0 0 1u 0 1.001u {vdd})
rrst    rsts   rstn   1k
cready  ready  0      10f

* ---------------------------------------------------------------------------
* Well load
* ---------------------------------------------------------------------------
* Sink current in uA: 1, 20 from 44 us, 1 again from 64 us. It falls to
* zero as VBB nears 0 V, so the bench never drives the well positive.
cwell   vbb    0      200p
vload   loadua 0      pwl(0 1 44u 1 44.001u 20 64u 20 64.001u 1)
bload   0      vbb    i = v(loadua) * 1e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

* ---------------------------------------------------------------------------
* Segment windows
* ---------------------------------------------------------------------------
* 1: -0.5 V, 1 uA   2: -0.5 V, 20 uA   3: -1.0 V, 20 uA   4: -1.0 V, 1 uA
* Each 1 uA window holds at least three whole ripple cycles. The first is
* 40 us long, because at fast a -0.5 V cycle at 1 uA lasts up to 12 us.
vseg    seg    0      pwl(0 0 4u 0 4.001u 1 44u 1 44.001u 0 46u 0 46.001u 2
+                         52u 2 52.001u 0 57u 0 57.001u 3 64u 3 64.001u 0
+                         68u 0 68.001u 4 92u 4)
rseg    seg    0      1meg

xtop    vdd 0 vbb vref clk range rstn ready tonwell_cosim

.ic v(vbb) = -0.5
.save v(vbb) v(vdd) i(vdd) v(seg) v(xtop.det) v(ready)
+ v(xtop.xanalog.xpump.pump_a) v(xtop.xanalog.xpump.pump_b) v(xtop.xanalog.xpump.gate_a) v(xtop.xanalog.xpump.gate_b)
+ v(xtop.xanalog.xpump.wg_a) v(xtop.xanalog.xpump.wg_b)
+ v(xtop.xanalog.pwell_a) v(xtop.xanalog.pwell_b) v(xtop.xanalog.nwell_a) v(xtop.xanalog.nwell_b)
.tran 1n 92u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata regulation.txt v(vbb) v(vdd) i(vdd) v(seg) v(xtop.det) v(ready)
+ v(xtop.xanalog.xpump.pump_a) v(xtop.xanalog.xpump.pump_b) v(xtop.xanalog.xpump.gate_a) v(xtop.xanalog.xpump.gate_b)
+ v(xtop.xanalog.xpump.wg_a) v(xtop.xanalog.xpump.wg_b)
+ v(xtop.xanalog.pwell_a) v(xtop.xanalog.pwell_b) v(xtop.xanalog.nwell_a) v(xtop.xanalog.nwell_b)
.endc
.end
