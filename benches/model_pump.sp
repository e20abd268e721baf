* model_pump -- pump output curve and clock latency for the VBB model
* ---------------------------------------------------------------------------
* model_pump.sp -- clock generator and pump core into a stepped VBB
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* det rises 3 ns before a rising clock edge, which the sampler misses, so
* the pump restarts on the falling edge after it, as late as it can.
vdd     vdd    0      {vdd}
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
vdetsrc dets   0      pwl(0 0 297n 0 305n {vdd})
rdet    dets   det    1k

* ---------------------------------------------------------------------------
* Pump and held well
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
vwell   vbb    0      pwl(@well@)

* Start the toggle flip-flops and samplers parked, because the
* flip-flops have no reset.
.ic v(xclkgen.qa)=0              v(xclkgen.qb)=0
+   v(xclkgen.xphase.phase)=0
+   v(xclkgen.xtogglea.m1)={vdd}   v(xclkgen.xtoggleb.m1)={vdd}
+   v(xclkgen.xsamplea.s)=0      v(xclkgen.xsamplea.s_b)={vdd}
+   v(xclkgen.xsampleb.s)=0      v(xclkgen.xsampleb.s_b)={vdd}

.save v(clk) v(dets) v(clk3) v(clk4) i(vwell)
.tran 1n @stop@ 0 2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_pump.txt v(clk) v(dets) v(clk3) v(clk4) i(vwell)
.endc
.end
