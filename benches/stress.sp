* stress -- clock generator and pump core from the idle zero state
* ---------------------------------------------------------------------------
* stress.sp -- device voltages through pumping, a stop and a restart
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* det is high but for a 400 ns gap from 2.4 us, which parks the pump and
* restarts it on a burst edge. The bench clock stops low for 1 us from
* 3.06 us and restarts with a rising edge at 4.1 us.
vdd      vdd    0      {vdd}
vclkunit clku   0      pulse(0 1 0 1n 1n 49n 100n)
vrun     run    0      pwl(0 1 3.06u 1 3.061u 0 4.06u 0 4.061u 1)
bclk     clks   0      v = {vdd} * v(clku) * v(run)
rclk     clks   clk    1k
vdetsrc  dets   0      pwl(0 {vdd} 2.4u {vdd} 2.408u 0 2.8u 0 2.808u {vdd})
rdet     dets   det    1k

* ---------------------------------------------------------------------------
* Pump and held well
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
vwell   vbb    0      pwl(0 0 0.2u 0 2.2u -1.0)

* ---------------------------------------------------------------------------
* Idle zero state
* ---------------------------------------------------------------------------
* vdd is settled and every boosted node, pump node and well is at 0 V with
* VBB. The source then takes VBB to -1.0 V in 2 us, about as fast as the
* pump itself takes the 200 pF well there at fast, so each pump node still
* starts its rise from at or below VBB as in a real start. A source that
* held -1.0 V from the first edge would raise a pump node from 0 V while
* VBB sits at -1.0 V, a state that no start or stop reaches. The toggle
* flip-flops have no reset, so they start parked with the phase bit low.
.ic v(xpump.gate_a)=0 v(xpump.gate_b)=0
+   v(xpump.wg_a)=0   v(xpump.wg_b)=0   v(xpump.pump_a)=0 v(xpump.pump_b)=0
+   v(pwell_a)=0      v(pwell_b)=0      v(nwell_a)=0      v(nwell_b)=0
.ic v(xclkgen.qa)=0              v(xclkgen.qb)=0
+   v(xclkgen.xphase.phase)=0
+   v(xclkgen.xtogglea.m1)={vdd}   v(xclkgen.xtoggleb.m1)={vdd}
+   v(xclkgen.xsamplea.s)=0      v(xclkgen.xsamplea.s_b)={vdd}
+   v(xclkgen.xsampleb.s)=0      v(xclkgen.xsampleb.s_b)={vdd}

@save@
.tran 0.1n 6u 0 0.2n

.control
set num_threads=1
run
@control@
.endc
.end
