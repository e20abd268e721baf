* model_whole -- whole Tonwell at -1.0 V and 20 uA against the VBB model
* ---------------------------------------------------------------------------
* model_whole.sp -- short regulation transient from near the level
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
vrange  ranges 0      {vdd}
rrange  ranges range  1k

* ---------------------------------------------------------------------------
* Well load
* ---------------------------------------------------------------------------
cwell   vbb    0      200p
bload   0      vbb    i = @iload@ * (1 - exp(min(v(vbb), 0) / 0.05))

* control logic held in reset; ready does not act on VBB
xtop    vdd 0 vbb vref clk range 0 ready tonwell_cosim
cready  ready  0      10f

* ---------------------------------------------------------------------------
* Start
* ---------------------------------------------------------------------------
* The divider's inner nodes start at their settled values for the start
* level, so the compensation capacitors hold the -1.0 V ratio from the
* first step. The clock generator starts parked with the phase bit low.
.ic v(vbb)=@start@ v(xtop.xanalog.xdet.tap)=@tap@ v(xtop.xanalog.xdet.xdivider.mid)=@mid@
.ic v(xtop.xanalog.xclkgen.qa)=0              v(xtop.xanalog.xclkgen.qb)=0
+   v(xtop.xanalog.xclkgen.xphase.phase)=0
+   v(xtop.xanalog.xclkgen.xtogglea.m1)={vdd}   v(xtop.xanalog.xclkgen.xtoggleb.m1)={vdd}
+   v(xtop.xanalog.xclkgen.xsamplea.s)=0      v(xtop.xanalog.xclkgen.xsamplea.s_b)={vdd}
+   v(xtop.xanalog.xclkgen.xsampleb.s)=0      v(xtop.xanalog.xclkgen.xsampleb.s_b)={vdd}

.save v(vbb) v(xtop.det)
.tran 1n @stop@ 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata spice_vbb.txt v(vbb) v(xtop.det)
.endc
.end
