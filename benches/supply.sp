* supply -- whole Tonwell at -0.5 V and 1 uA, supply current
* ---------------------------------------------------------------------------
* supply.sp -- supply current over whole bursts
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice
.include $ROOT/spice/tonwell_cosim.spice
.model ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl.vvp"]
.param iload=1e-6

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vrefsrc vrefs  0      {vref}
rref    vrefs  vref   1k
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
rrange  0      range  1k
vrstsrc rsts   0      pwl(0 0 1u 0 1.001u {vdd})
rrst    rsts   rstn   1k
cready  ready  0      10f

* ---------------------------------------------------------------------------
* Well load, 1 uA unless iload is set
* ---------------------------------------------------------------------------
cwell   vbb    0      200p
bload   0      vbb    i = {iload} * (1 - exp(min(v(vbb), 0) / 0.05))

xtop    vdd 0 vbb vref clk range rstn ready tonwell_cosim

.ic v(vbb) = -0.5
.save v(vbb) v(vdd) i(vdd) v(xtop.det) v(ready)
+ v(xtop.xanalog.xpump.pump_a) v(xtop.xanalog.xpump.pump_b) v(xtop.xanalog.xpump.gate_a) v(xtop.xanalog.xpump.gate_b)
+ v(xtop.xanalog.xpump.wg_a) v(xtop.xanalog.xpump.wg_b)
+ v(xtop.xanalog.pwell_a) v(xtop.xanalog.pwell_b) v(xtop.xanalog.nwell_a) v(xtop.xanalog.nwell_b)
.tran 1n 42u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supply.txt v(vbb) v(vdd) i(vdd) v(xtop.det) v(ready)
+ v(xtop.xanalog.xpump.pump_a) v(xtop.xanalog.xpump.pump_b) v(xtop.xanalog.xpump.gate_a) v(xtop.xanalog.xpump.gate_b)
+ v(xtop.xanalog.xpump.wg_a) v(xtop.xanalog.xpump.wg_b)
+ v(xtop.xanalog.pwell_a) v(xtop.xanalog.pwell_b) v(xtop.xanalog.nwell_a) v(xtop.xanalog.nwell_b)
.endc
.end
