* edgesweep -- det edges placed across clock edges of the clock generator
* ---------------------------------------------------------------------------
* edgesweep.sp -- clock generator alone, det edges at clock edges
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/clkgen.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* det rises and falls in 8 ns ramps, as from the comparator's output
* inverter, at the placements that edgesweep.tcl writes into the PWL.
vdd     vdd    0      {vdd}
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
vdetsrc dets   0      pwl(@det@)
rdet    dets   det    1k

* ---------------------------------------------------------------------------
* Clock generator and its loads
* ---------------------------------------------------------------------------
* The pump core's MIM capacitors load the clocks, top plates to ground.
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 0 0 tonwell_wires
xload1  0 clk1 sky130_fd_pr__cap_mim_m3_1 w=14   l=14
xload2  0 clk2 sky130_fd_pr__cap_mim_m3_1 w=14   l=14
xload3  0 clk3 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xload4  0 clk4 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xload7  0 clk7 sky130_fd_pr__cap_mim_m3_1 w=12   l=12
xload8  0 clk8 sky130_fd_pr__cap_mim_m3_1 w=12   l=12

* The toggle flip-flops have no reset, so they start parked with the
* phase bit low.
.ic v(xclkgen.qa)=0              v(xclkgen.qb)=0
+   v(xclkgen.xphase.phase)=0
+   v(xclkgen.xtogglea.m1)={vdd}   v(xclkgen.xtoggleb.m1)={vdd}
+   v(xclkgen.xsamplea.s)=0      v(xclkgen.xsamplea.s_b)={vdd}
+   v(xclkgen.xsampleb.s)=0      v(xclkgen.xsampleb.s_b)={vdd}

.save v(vdd) v(clk) v(dets) v(det) v(clk1) v(clk2) v(clk3) v(clk4)
+ v(clk7) v(clk8)
.tran 0.1n @stop@ 0 @step@

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata edgesweep.txt v(vdd) v(clk) v(dets) v(det) v(clk1) v(clk2) v(clk3) v(clk4)
+ v(clk7) v(clk8)
.endc
.end
