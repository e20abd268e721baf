* lowsupply -- whole Tonwell at -0.5 V from a low supply
* ---------------------------------------------------------------------------
* lowsupply.sp -- level at reduced supply and set load
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/tonwell.spice
.include $ROOT/spice/tonwell_cosim.spice
.model ctrl_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ctrl.vvp"]
.param iload=5e-6

* ---------------------------------------------------------------------------
* Supply and inputs
* ---------------------------------------------------------------------------
vdd     vdd    0      {vdd}
vrefsrc vrefs  0      {vref}
rref    vrefs  vref   1k
vclksrc clks   0      pulse(0 {vdd} 0 1n 1n 49n 100n)
rclk    clks   clk    1k
rrange  0      range  1k
vrstsrc rsts   0      pwl(0 0 1u 0 1.001u {vdd})
rrst    rsts   rstn   1k
cready  ready  0      10f

* ---------------------------------------------------------------------------
* Well load
* ---------------------------------------------------------------------------
cwell   vbb    0      200p
bload   0      vbb    i = {iload} * (1 - exp(min(v(vbb), 0) / 0.05))

xtop    vdd 0 vbb vref clk range rstn ready tonwell_cosim

.ic v(vbb) = -0.5
.save v(vbb) v(vdd) v(xtop.det)
.tran 1n 25u 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lowsupply.txt v(vbb) v(vdd) v(xtop.det)
.endc
.end
