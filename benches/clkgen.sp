* clkgen -- det bursts into the clock generator driving the pump core
* ---------------------------------------------------------------------------
* clkgen.sp -- single transfers, restart delay and phase edges
* ---------------------------------------------------------------------------
.option num_threads=1

.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice

* ---------------------------------------------------------------------------
* Supply and clock
* ---------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k

* ---------------------------------------------------------------------------
* det bursts
* ---------------------------------------------------------------------------
* Eight bursts 400 ns apart, each high across exactly one clock edge. The
* det ramps are 8 ns, as from the comparator's output inverter. Rising clock
* edges start at multiples of 100 ns. A det ramp that starts 3 ns before an
* edge reaches the sampler after that edge has closed it, which gives the
* longest restart.
*   burst  det starts                  edge sampled
*   1       401 ns, 1 ns after rise    fall at 450 ns
*   2       805 ns, 5 ns after rise    fall at 850 ns
*   3      1225 ns, 25 ns after rise   fall at 1250 ns
*   4      1651 ns, 1 ns after fall    rise at 1700 ns
*   5      2055 ns, 5 ns after fall    rise at 2100 ns
*   6      2475 ns, 25 ns after fall   rise at 2500 ns
*   7      2797 ns, 3 ns before rise   fall at 2850 ns
*   8      3247 ns, 3 ns before fall   rise at 3300 ns
vdetsrc dets   0      pwl(0     0
+                         401n  0      409n  {vdd}  475n  {vdd}  483n  0
+                         805n  0      813n  {vdd}  875n  {vdd}  883n  0
+                         1225n 0      1233n {vdd}  1275n {vdd}  1283n 0
+                         1651n 0      1659n {vdd}  1725n {vdd}  1733n 0
+                         2055n 0      2063n {vdd}  2125n {vdd}  2133n 0
+                         2475n 0      2483n {vdd}  2525n {vdd}  2533n 0
+                         2797n 0      2805n {vdd}  2875n {vdd}  2883n 0
+                         3247n 0      3255n {vdd}  3325n {vdd}  3333n 0)
rdet    dets   det    1k

* ---------------------------------------------------------------------------
* Clock generator, pump and held well
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
vwell   vbb    0      -1.0

* The bias net has no driver in this bench, so its wire load goes to ground
* and leaves no floating node for the operating point.

* Start the toggle flip-flops and samplers parked with the phase bit low,
* because the flip-flops have no reset and a balanced operating point
* would toggle at the first clock edge.
.ic v(xclkgen.qa)=0              v(xclkgen.qb)=0
+   v(xclkgen.xphase.phase)=0
+   v(xclkgen.xtogglea.m1)={vdd}   v(xclkgen.xtoggleb.m1)={vdd}
+   v(xclkgen.xsamplea.s)=0      v(xclkgen.xsamplea.s_b)={vdd}
+   v(xclkgen.xsampleb.s)=0      v(xclkgen.xsampleb.s_b)={vdd}

.save v(vdd) v(clk) v(dets) v(det) v(clk1) v(clk2) v(clk3) v(clk4)
.tran 0.1n 3.5u 0 0.2n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata clkgen.txt v(vdd) v(clk) v(dets) v(det) v(clk1) v(clk2) v(clk3) v(clk4)
.endc
.end
