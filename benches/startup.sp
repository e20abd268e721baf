* startup -- whole Tonwell from a 10 us supply ramp at -1.0 V and 20 uA
* ---------------------------------------------------------------------------
* startup.sp -- VBB and bias start-up from a supply ramp
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice
.param ramp=10u

* ---------------------------------------------------------------------------
* Supply and inputs, ramped together
* ---------------------------------------------------------------------------
vdd      vdd    0      pwl(0 0 {ramp} {vdd})
vrefsrc  vrefs  0      pwl(0 0 {ramp} {vref})
rref     vrefs  vref   1k
vclkunit clku   0      pulse(0 1 0 1n 1n 49n 100n)
bclk     clks   0      v = v(vdd) * v(clku)
rclk     clks   clk    1k
rrange   vdd    range  1k

* ---------------------------------------------------------------------------
* Well load, 20 uA
* ---------------------------------------------------------------------------
cwell    vbb    0      200p
bload    0      vbb    i = 20e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

* The control logic is left out: ngspice's d_cosim cannot restart Icarus
* after the reset between the two runs, and its transistor netlist makes
* the run five times longer. ready is not in the start-up path.
xtop     vdd 0 vbb vref clk range det tonwell_analog

.save v(vbb) v(vdd) @m.xtop.xbias.xmout.msky130_fd_pr__nfet_01v8_lvt[id]
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.wg_a) v(xtop.xpump.wg_b)
+ v(xtop.pwell_a) v(xtop.pwell_b) v(xtop.nwell_a) v(xtop.nwell_b)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* supply ramp
tran 2n 30u
let ibias = @m.xtop.xbias.xmout.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata startup.txt v(vbb) v(vdd) ibias
+ v(xtop.xpump.pump_a) v(xtop.xpump.pump_b) v(xtop.xpump.gate_a) v(xtop.xpump.gate_b)
+ v(xtop.xpump.wg_a) v(xtop.xpump.wg_b)
+ v(xtop.pwell_a) v(xtop.pwell_b) v(xtop.nwell_a) v(xtop.nwell_b)

* zero state, supply already up
*   12 us is twice the slowest bias settling; the pump runs from here too,
*   and a longer record only costs time.
alterparam ramp=1n
reset
tran 2n 12u uic
let ibias = @m.xtop.xbias.xmout.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata startup_zero.txt v(vbb) v(vdd) ibias
.endc
.end
