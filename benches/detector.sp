* Tonwell detector bench: divider, comparator and bias on VBB ramps
* ---------------------------------------------------------------------------
* detector.sp -- level, range switch, delay and divider current
* ---------------------------------------------------------------------------
.option num_threads=1

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
.param rng    = 0
.param vhigh  = -0.40
.param vlow   = -0.60
.param tramp  = 2.667u
.param vstart = vhigh
.param vturn  = vlow

Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1k
Vvref    vref_in 0     {vref}
Rvref    vref_in vref  1k
Vrange   range_in 0    {rng*vdd}
Rrange   range_in range 1k

* VBB is a 200 pF well fed through 1 kOhm, so the node lags the source by
* 200 ns but ramps at the source rate; every figure reads the node itself.
Vvbb     vbb_in 0 dc {vstart} pwl(0 {vstart} 300n {vstart} {300n+tramp} {vturn} {300n+2*tramp} {vstart})
Rvbb     vbb_in vbb    1k
Cwell    vbb 0         200p

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
Xbias    ibias vdd 0 bias
Xdivider vref range tap vbb vdd 0 divider
Xcomp    tap ibias det vdd 0 comparator

* sampling gate of the clock generator, about 5 fF
XMload_n sample det 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMload_p sample det vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Range switch and string current at -1.0 V
* ---------------------------------------------------------------------------
alterparam rng = 0
alterparam vhigh = -1.0
reset
op
let rtop = (v(vref) - v(xdivider.mid)) / (-i(vvref))
set rtop = "$&rtop"

alterparam rng = 1
reset
op
let istring = -i(vvref)
let vswitch = v(vref) - v(xdivider.mid)
let switch_ohm = vswitch / (istring - vswitch / $rtop)
let divider_ua = istring * 1e6
let half = v(supply) / 2
set half = "$&half"
echo "switch_ohm = $&switch_ohm"
echo "divider_ua = $&divider_ua"

* ---------------------------------------------------------------------------
* Trip levels and delay, one range at a time
* ---------------------------------------------------------------------------
* The static trips come from DC sweeps, which follow the hysteresis branch.
* The delay runs from the ramp crossing a static trip to det at vdd/2. A run
* that finds det ahead of the trip, or a falling trip above the rising one
* (a sweep that lost its branch), prints no delay.
set valid = 1
foreach select 0 1
  if $select = 0
    set top = -0.40
    set bottom = -0.60
    set ramp = 2.667u
    set stop = 5.8u
    set figure = level_0v5_v
  else
    set top = -0.90
    set bottom = -1.10
    set ramp = 2.0u
    set stop = 4.5u
    set figure = level_1v0_v
  end
  alterparam rng = $select
  alterparam vhigh = $top
  alterparam vlow = $bottom
  alterparam tramp = $ramp
  reset

  dc vvbb $top $bottom -0.5m
  let static_fall = 1e99
  meas dc static_fall find v(vbb) when v(det)=$half fall=1
  set static_fall = "$&static_fall"
  dc vvbb $bottom $top 0.5m
  let static_rise = 1e99
  meas dc static_rise find v(vbb) when v(det)=$half rise=1
  set static_rise = "$&static_rise"

  tran 1n $stop
  let tfall = 1e99
  let trise = 1e99
  let vfall = 1e99
  let vrise = 1e99
  meas tran tfall when v(det)=$half fall=1
  meas tran trise when v(det)=$half rise=last
  meas tran vfall find v(vbb) when v(det)=$half fall=1
  meas tran vrise find v(vbb) when v(det)=$half rise=last
  let tcross_fall = 1e99
  let tcross_rise = 1e99
  meas tran tcross_fall when v(vbb)=$static_fall fall=1
  meas tran tcross_rise when v(vbb)=$static_rise rise=last

  if (vfall < 1e98) & (vrise < 1e98) & (tfall < trise)
    let level = (vfall + vrise) / 2
    echo "$figure = $&level"
  else
    set valid = 0
  end
  if ($static_fall < 1e98) & (tcross_fall < 1e98) & (tfall < 1e98)
    let delay_fall = (tfall - tcross_fall) * 1e9
  else
    let delay_fall = -1
  end
  if ($static_rise < 1e98) & (tcross_rise < 1e98) & (trise < 1e98)
    let delay_rise = (trise - tcross_rise) * 1e9
  else
    let delay_rise = -1
  end
  echo "select $select static trips $static_fall $static_rise, delays $&delay_fall $&delay_rise ns"
  if (delay_fall <= 0) | (delay_rise <= 0)
    set valid = 0
  end
  let inverted = $static_fall - $static_rise
  if inverted >= 0
    set valid = 0
  end
  if delay_rise > delay_fall
    let delay_fall = delay_rise
  end
  set delay_$select = "$&delay_fall"
end
if $valid = 1
  let delay_ns = $delay_0
  if $delay_1 > $delay_0
    let delay_ns = $delay_1
  end
  echo "delay_ns = $&delay_ns"
end
.endc
.end
