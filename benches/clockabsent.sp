* clockabsent -- whole Tonwell with the bench clock absent
* ---------------------------------------------------------------------------
* clockabsent.sp -- VBB drift with no clock, -1.0 V range
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice
.param iload = 0

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
* The clock input is held low from the start. VBB starts at the -1.0 V
* level, and only the leakage sink and the divider current move it.
vdd     vdd    0      {vdd}
vrefsrc vrefs  0      {vref}
rref    vrefs  vref   1k
rclk    0      clk    1k
vrange  ranges 0      {vdd}
rrange  ranges range  1k
vrstsrc rsts   0      pwl(0 0 1u 0 1.001u {vdd})
rrst    rsts   rstn   1k
cready  ready  0      10f

* ---------------------------------------------------------------------------
* Well load
* ---------------------------------------------------------------------------
cwell   vbb    0      200p
bload   0      vbb    i = {iload} * 1e-6 * (1 - exp(min(v(vbb), 0) / 0.05))

xtop    vdd 0 vbb vref clk range rstn ready tonwell
.ic v(vbb)=-1.0

.save v(vbb) i(vrefsrc)
.tran 100n 500u 0 1u

.control
set num_threads=1
run
let zero_us = -1
meas tran zero_cross when v(vbb)=0 rise=1
if zero_cross > 0
  let zero_us = zero_cross * 1e6
end
meas tran vbb_end find v(vbb) at=500u
meas tran idiv_end find i(vrefsrc) at=500u
let end_mv = vbb_end * 1000
let divider_ua = -idiv_end * 1e6
echo "zero_cross_us = $&zero_us"
echo "vbb_500us_mv = $&end_mv"
echo "divider_500us_ua = $&divider_ua"
.endc
.end
