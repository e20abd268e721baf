* longstop -- clock generator and pump core across a long clock stop
* ---------------------------------------------------------------------------
* longstop.sp -- drift through a long clock stop and the restart
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/wells.spice
.include $ROOT/spice/clkgen.spice
.param vhold=-1.0
.param stop=300m
.param tmax=10u

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* Ten clock cycles, a stop of {stop} with the clock low, and twenty cycles
* after it. The clock is a PWL source, flat through the stop, because a
* pulse source would set a breakpoint at every edge of the stop.
vdd     vdd    0      {vdd}
vclksrc clks   0      pwl(
+ 0n 0  1n {vdd}  50n {vdd}  51n 0  100n 0  101n {vdd}
+ 150n {vdd}  151n 0  200n 0  201n {vdd}  250n {vdd}  251n 0
+ 300n 0  301n {vdd}  350n {vdd}  351n 0  400n 0  401n {vdd}
+ 450n {vdd}  451n 0  500n 0  501n {vdd}  550n {vdd}  551n 0
+ 600n 0  601n {vdd}  650n {vdd}  651n 0  700n 0  701n {vdd}
+ 750n {vdd}  751n 0  800n 0  801n {vdd}  850n {vdd}  851n 0
+ 900n 0  901n {vdd}  950n {vdd}  951n 0  {stop+1000e-9} 0  {stop+1001e-9} {vdd}
+ {stop+1050e-9} {vdd}  {stop+1051e-9} 0  {stop+1100e-9} 0  {stop+1101e-9} {vdd}  {stop+1150e-9} {vdd}  {stop+1151e-9} 0
+ {stop+1200e-9} 0  {stop+1201e-9} {vdd}  {stop+1250e-9} {vdd}  {stop+1251e-9} 0  {stop+1300e-9} 0  {stop+1301e-9} {vdd}
+ {stop+1350e-9} {vdd}  {stop+1351e-9} 0  {stop+1400e-9} 0  {stop+1401e-9} {vdd}  {stop+1450e-9} {vdd}  {stop+1451e-9} 0
+ {stop+1500e-9} 0  {stop+1501e-9} {vdd}  {stop+1550e-9} {vdd}  {stop+1551e-9} 0  {stop+1600e-9} 0  {stop+1601e-9} {vdd}
+ {stop+1650e-9} {vdd}  {stop+1651e-9} 0  {stop+1700e-9} 0  {stop+1701e-9} {vdd}  {stop+1750e-9} {vdd}  {stop+1751e-9} 0
+ {stop+1800e-9} 0  {stop+1801e-9} {vdd}  {stop+1850e-9} {vdd}  {stop+1851e-9} 0  {stop+1900e-9} 0  {stop+1901e-9} {vdd}
+ {stop+1950e-9} {vdd}  {stop+1951e-9} 0  {stop+2000e-9} 0  {stop+2001e-9} {vdd}  {stop+2050e-9} {vdd}  {stop+2051e-9} 0
+ {stop+2100e-9} 0  {stop+2101e-9} {vdd}  {stop+2150e-9} {vdd}  {stop+2151e-9} 0  {stop+2200e-9} 0  {stop+2201e-9} {vdd}
+ {stop+2250e-9} {vdd}  {stop+2251e-9} 0  {stop+2300e-9} 0  {stop+2301e-9} {vdd}  {stop+2350e-9} {vdd}  {stop+2351e-9} 0
+ {stop+2400e-9} 0  {stop+2401e-9} {vdd}  {stop+2450e-9} {vdd}  {stop+2451e-9} 0  {stop+2500e-9} 0  {stop+2501e-9} {vdd}
+ {stop+2550e-9} {vdd}  {stop+2551e-9} 0  {stop+2600e-9} 0  {stop+2601e-9} {vdd}  {stop+2650e-9} {vdd}  {stop+2651e-9} 0
+ {stop+2700e-9} 0  {stop+2701e-9} {vdd}  {stop+2750e-9} {vdd}  {stop+2751e-9} 0  {stop+2800e-9} 0  {stop+2801e-9} {vdd}
+ {stop+2850e-9} {vdd}  {stop+2851e-9} 0  {stop+2900e-9} 0  {stop+2901e-9} {vdd}  {stop+2950e-9} {vdd}  {stop+2951e-9} 0)
rclk    clks   clk    1k
rdet    vdd    det    1k
vmark   mark   0      pwl(0 0 {stop+999e-9} 0 {stop+1000e-9} 1)

* ---------------------------------------------------------------------------
* Pump and held well
* ---------------------------------------------------------------------------
xclkgen clk det clk1 clk2 clk3 clk4 clk7 clk8 vdd 0 clkgen
xpump   clk1 clk2 clk3 clk4 clk7 clk8 vbb vdd 0
+       pwell_a pwell_b nwell_a nwell_b                pump_core
xwells  pwell_a pwell_b nwell_a nwell_b vdd 0          pump_wells
xwires  clk1 clk2 clk3 clk4 clk7 clk8 det 0 vbb 0 tonwell_wires
vwell   vbb    0      {vhold}

.ic v(xclkgen.qa)=0 v(xclkgen.qb)=0 v(xclkgen.xphase.phase)=0
+   v(xclkgen.xtogglea.m1)={vdd} v(xclkgen.xtoggleb.m1)={vdd}
+   v(xclkgen.xsamplea.s)=0 v(xclkgen.xsamplea.s_b)={vdd}
+   v(xclkgen.xsampleb.s)=0 v(xclkgen.xsampleb.s_b)={vdd}

* The maximum step is long so that the stop costs few steps; the clock
* edges are breakpoints, and the time step control resolves the pumping.
.save v(vdd) v(vbb) v(clk) v(mark)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.tran 1n {stop+3u} 0 {tmax}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata longstop.txt v(vbb) v(vdd) v(clk) v(mark)
+ v(xpump.pump_a) v(xpump.pump_b) v(xpump.gate_a) v(xpump.gate_b)
+ v(xpump.wg_a) v(xpump.wg_b)
+ v(pwell_a) v(pwell_b) v(nwell_a) v(nwell_b)
.endc
.end
