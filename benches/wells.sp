* wells -- well junction models driven by a 10 MHz square wave
* ---------------------------------------------------------------------------
* wells.sp -- charge balance of the well junction models
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wells.spice

* ---------------------------------------------------------------------------
* Junctions under a reverse-biased square wave
* ---------------------------------------------------------------------------
* A reverse-biased junction passes only its leakage over whole cycles. The
* kit's p-well model with its own rs did not: at typical it reads 277 nA
* here, where a linear 90 fF capacitor reads 8.8 nA, the floor of this
* measurement.
vdd     vdd    0      {vdd}
vwave   wave   0      pulse(-1.5 -0.5 0 1n 1n 49n 100n)
vpw     wave   pw     0
vnw     nwq    0      pulse(0.5 1.5 0 1n 1n 49n 100n)
vnws    nwq    nw     0
dpw     pw     vdd    tonwell_pw2dn  area=182.1 pj=54.1
dnw     0      nw     tonwell_ps2nw  area=229.7 pj=60.6

.tran 0.2n 2u 0 0.2n

.control
set num_threads=1
run
meas tran pw_mean avg i(vpw) from=1u to=2u
meas tran nw_mean avg i(vnws) from=1u to=2u
let pw_na = 1e9 * abs(pw_mean)
let nw_na = 1e9 * abs(nw_mean)
echo "well_mean_na = $&pw_na"
echo "well_mean_na = $&nw_na"
.endc
.end
