* Tonwell detector bench: divider, comparator and bias on VBB ramps
* ---------------------------------------------------------------------------
* detector.sp -- level, range switch, delay and divider current
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/detector.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
.param rng    = 0
.param vstart = -1.0

Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1k
Vvref    vref_in 0     {vref}
Rvref    vref_in vref  1k
Vrange   range_in 0    {rng*vdd}
Rrange   range_in range 1k

* VBB is a 200 pF well fed through 1 kOhm. Every waveform below is written
* for the well node: each ramp segment steps the source by rate * 200 ns, so
* the node ramps from the segment's first point with no lag.
Vvbb     vbb_in 0 dc {vstart}
Rvbb     vbb_in vbb    1k
Cwell    vbb 0         200p

* ---------------------------------------------------------------------------
* Detector and load
* ---------------------------------------------------------------------------
Xbias    ibias vdd 0 bias
Xdetect  vref range vbb det ibias vdd 0 detector

* sampling gate of the clock generator, about 5 fF
XMload_n sample det 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMload_p sample det vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Range switch and string current at -1.0 V
* ---------------------------------------------------------------------------
alterparam rng = 0
alterparam vstart = -1.0
reset
op
let rtop = (v(vref) - v(xdetect.xdivider.mid)) / (-i(vvref))
set rtop = "$&rtop"

alterparam rng = 1
reset
op
let istring = -i(vvref)
let vswitch = v(vref) - v(xdetect.xdivider.mid)
let switch_ohm = vswitch / (istring - vswitch / $rtop)
let divider_ua = istring * 1e6
let half = v(supply) / 2
set half = "$&half"
echo "switch_ohm = $&switch_ohm"
echo "divider_ua = $&divider_ua"

* ---------------------------------------------------------------------------
* Trip levels and delay, one range at a time
* ---------------------------------------------------------------------------
* Three transients per range. The first crosses both ways at the rated ramp
* (0.05 mV/ns at the tap) to find the trips roughly. The second crosses a
* 15 mV window around each at a thirtieth of that rate, which gives the
* static trips and the level. The third starts a rated ramp 150 mV ahead of
* each static trip, so the tap lag and the comparator state are those of a
* long ramp. The delay runs from the well crossing the static trip, a time
* fixed by the stimulus, to det at vdd/2; det must still hold its old state
* at the crossing, so the delay cannot come out negative.
set valid = 1
set worst = 0
foreach select 0 1
  if $select = 0
    set nominal = -0.5
    set rate = 0.075e6
    set figure = level_0v5_v
  else
    set nominal = -1.0
    set rate = 0.1e6
    set figure = level_1v0_v
  end
  let x = $rate * 200e-9
  set lead = "$&x"
  let x = $rate / 30
  set slow = "$&x"
  let x = $slow * 200e-9
  set slowlead = "$&x"
  let x = $nominal + 0.1
  set top = "$&x"
  let x = $nominal - 0.1
  set bottom = "$&x"
  alterparam rng = $select
  alterparam vstart = $top
  reset

  * coarse trips at the rated ramp
  let t1 = 300e-9
  let t2 = t1 + 0.2 / $rate
  let t3 = t2 + 0.2 / $rate
  let t1b = t1 + 1e-9
  let t2b = t2 + 1e-9
  let v1 = $top - $lead
  let v2 = $bottom - $lead
  let v3 = $bottom + $lead
  let v4 = $top + $lead
  set stop = "$&t3"
  alter vvbb pwl = [ 0 $top $&t1 $top $&t1b $&v1 $&t2 $&v2 $&t2b $&v3 $&t3 $&v4 ]
  tran 2n $stop
  let coarse_fall = 1e99
  let coarse_rise = 1e99
  meas tran coarse_fall find v(vbb) when v(det)=$half fall=1
  meas tran coarse_rise find v(vbb) when v(det)=$half rise=last
  if (coarse_fall > 1e98) | (coarse_rise > 1e98)
    set valid = 0
    echo "select $select: no det edge on the coarse ramps"
    continue
  end
  let fall_a = coarse_fall + 0.012
  let fall_b = coarse_fall - 0.003
  let rise_a = coarse_rise - 0.012
  let rise_b = coarse_rise + 0.003

  * static trips, slow ramps through a window beyond each coarse trip
  let s1 = 1.5e-6
  let s2 = s1 + 0.015 / $slow
  let s3 = s2 + 1.5e-6
  let s4 = s3 + 0.015 / $slow
  let s1b = s1 + 1e-9
  let s2b = s2 + 1e-9
  let s2c = s2 + 0.5e-6
  let s3b = s3 + 1e-9
  let v1 = fall_a - $slowlead
  let v2 = fall_b - $slowlead
  let v3 = rise_a + $slowlead
  let v4 = rise_b + $slowlead
  set stop = "$&s4"
  alter vvbb pwl = [ 0 $top 0.5e-6 $&fall_a $&s1 $&fall_a $&s1b $&v1 $&s2 $&v2 $&s2b $&rise_a $&s2c $&rise_a $&s3 $&rise_a $&s3b $&v3 $&s4 $&v4 ]
  tran 10n $stop
  let static_fall = 1e99
  let static_rise = 1e99
  meas tran static_fall find v(vbb) when v(det)=$half fall=1
  meas tran static_rise find v(vbb) when v(det)=$half rise=last
  if (static_fall > 1e98) | (static_rise > 1e98)
    set valid = 0
    echo "select $select: no det edge on the slow ramps"
    continue
  end
  let level = (static_fall + static_rise) / 2
  echo "$figure = $&level"

  * delay, rated ramps through each static trip
  let fall_start = static_fall + 0.15
  let rise_start = static_rise - 0.15
  let d0 = 0.3e-6
  let cross_fall = d0 + 0.15 / $rate
  let d1 = cross_fall + 1e-6
  let d2 = d1 + 3e-6
  let cross_rise = d2 + 0.15 / $rate
  let d3 = cross_rise + 1e-6
  let d0b = d0 + 1e-9
  let d1b = d1 + 1e-9
  let d2b = d2 + 1e-9
  let v1 = fall_start - $lead
  let v2 = v1 - $rate * (d1 - d0)
  let v3 = rise_start + $lead
  let v4 = v3 + $rate * (d3 - d2)
  set stop = "$&d3"
  set cross_fall = "$&cross_fall"
  set cross_rise = "$&cross_rise"
  set end_fall = "$&d1"
  alter vvbb dc = $&fall_start
  alter vvbb pwl = [ 0 $&fall_start $&d0 $&fall_start $&d0b $&v1 $&d1 $&v2 $&d1b $&rise_start $&d2 $&rise_start $&d2b $&v3 $&d3 $&v4 ]
  tran 1n $stop
  let before_fall = 1e99
  let before_rise = 1e99
  let tfall = 1e99
  let trise = 1e99
  meas tran before_fall find v(det) at=$cross_fall
  meas tran before_rise find v(det) at=$cross_rise
  meas tran tfall when v(det)=$half fall=1
  meas tran trise when v(det)=$half rise=last
  if (before_fall < $half) | (before_rise > $half) | (before_fall > 1e98) | (before_rise > 1e98)
    set valid = 0
    echo "select $select: det switched ahead of a static trip"
    continue
  end
  if (tfall > 1e98) | (trise > 1e98) | (tfall > $end_fall) | (trise < $cross_rise)
    set valid = 0
    echo "select $select: no det edge on a delay ramp"
    continue
  end
  let delay_fall = (tfall - $cross_fall) * 1e9
  let delay_rise = (trise - $cross_rise) * 1e9
  echo "select $select: delays $&delay_fall fall, $&delay_rise rise (ns)"
  if delay_fall > $worst
    set worst = "$&delay_fall"
  end
  if delay_rise > $worst
    set worst = "$&delay_rise"
  end
end
if $valid = 1
  echo "delay_ns = $worst"
end
.endc
.end
