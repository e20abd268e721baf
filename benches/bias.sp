* bias -- beta-multiplier bias from a supply ramp and from the zero state
* ---------------------------------------------------------------------------
* bias.sp -- bias start-up into the comparator
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.param ramp=10u

* ---------------------------------------------------------------------------
* Supply and tap
* ---------------------------------------------------------------------------
vdd     vdd    0      pwl(0 0 {ramp} {vdd})
vtapsrc taps   0      0
rtap    taps   tap    1k

* ---------------------------------------------------------------------------
* Bias and its load
* ---------------------------------------------------------------------------
* The comparator is the only stage on ibias. The tap sits at 0 V, where it
* rests while VBB is in regulation.
xbias   ibias vdd 0                  bias
xcomp   tap ibias det vdd 0          comparator
xwires  0 0 0 0 0 0 det ibias 0 0 tonwell_wires
xdwires tap det 0                    detector_wires

* The output device's drain current is read in place of an ammeter on ibias,
* whose current rings from step to step under trapezoidal integration.
.save v(vdd) @m.xbias.xmout.msky130_fd_pr__nfet_01v8_lvt[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* supply ramp
tran 2n 30u
let ibias = @m.xbias.xmout.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata bias.txt v(vdd) ibias

* zero state, supply already up
alterparam ramp=1n
reset
tran 2n 30u uic
let ibias = @m.xbias.xmout.msky130_fd_pr__nfet_01v8_lvt[id]
wrdata bias_zero.txt v(vdd) ibias
.endc
.end
