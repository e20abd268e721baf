* ctrl -- control logic as kit standard cells, from power-up to standby
* ---------------------------------------------------------------------------
* ctrl.sp -- reset, ready and standby current of the transistor netlist
* ---------------------------------------------------------------------------
.option num_threads=1

* The kit's cells alone ran 22 us in 8 min at reltol 1e-3 and had not
* finished after 28 min at the project's 1e-4, which the pump's clock
* phases need and these static gates do not.
.option reltol=1e-3

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* The supply ramps in 2 us with rst_n low, which is released at 3 us. det
* is high for one microsecond once the 15 us wait is over, as after a
* start-up, and low from then on. Each input has the 1 kOhm source of the
* whole-circuit benches.
vdd     vdd    0      pwl(0 0 2u {vdd})
vclkunit clku  0      pulse(0 1 0 1n 1n 49n 100n)
bclk    clks   0      v = v(vdd) * v(clku)
rclk    clks   clk    1k
vrstsrc rsts   0      pwl(0 0 3u 0 3.001u {vdd})
rrst    rsts   rstn   1k
vdetsrc dets   0      pwl(0 0 19u 0 19.001u {vdd} 20u {vdd} 20.001u 0)
rdet    dets   det    1k
rrange  0      range  1k
cready  ready  0      10f

xctrl   clk det range ready rstn vdd 0 ctrl

.save v(vdd) i(vdd) v(ready) v(rstn) v(clk) v(det) v(xctrl.gated_clk)
.tran 1n 22u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ctrl.txt v(vdd) i(vdd) v(ready) v(rstn) v(clk) v(det) v(xctrl.gated_clk)
let half = v(vdd)[length(v(vdd)) - 1] / 2
meas tran ready_reset_max max v(ready) from=2u to=3u
meas tran ready_rise when v(ready)=half rise=1
meas tran standby find i(vdd) at=21u
meas tran standby_avg avg i(vdd) from=21u to=22u
meas tran wait_avg avg i(vdd) from=5u to=15u
let ready_reset_mv = ready_reset_max * 1000
let ready_us = ready_rise * 1e6
let standby_na = -standby_avg * 1e9
let wait_ua = -wait_avg * 1e6
echo "ready_reset_mv = $&ready_reset_mv"
echo "ready_us = $&ready_us"
echo "standby_na = $&standby_na"
echo "clocked_ua = $&wait_ua"
.endc
.end
