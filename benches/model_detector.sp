* model_detector -- detector parameters of the VBB model
* ---------------------------------------------------------------------------
* model_detector.sp -- comparator trips and delay
* ---------------------------------------------------------------------------
.option num_threads=1
.include $ROOT/spice/wires.spice
.include $ROOT/spice/detector.spice

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
.param rng    = 0
.param vstart = -1.0
.param rwell  = 1k

Vsupply  supply 0      {vdd}
Rsupply  supply vdd    1k
Vvref    vref_in 0     {vref}
Rvref    vref_in vref  1k
Vrange   range_in 0    {rng*vdd}
Rrange   range_in range 1k

* VBB is a 200 pF well fed through 1 kOhm (rwell). Each ramp segment steps
* the source by rate * 200 ns, so the node ramps from the segment's first
* point with no lag, as in the detector bench.
Vvbb     vbb_in 0 dc {vstart}
Rvbb     vbb_in vbb    {rwell}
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
* Supply
* ---------------------------------------------------------------------------
op
let supply_value = v(supply)
let half = supply_value / 2
set half = "$&half"

* ---------------------------------------------------------------------------
* Static trips, both ranges
* ---------------------------------------------------------------------------
* A rated ramp (0.05 mV/ns at the tap) finds each trip roughly, and a ramp
* at a thirtieth of that rate through a 15 mV window finds it statically.
set valid = 1
foreach select 0 1
  if $select = 0
    set nominal = -0.5
    set rate = 0.075e6
  else
    set nominal = -1.0
    set rate = 0.1e6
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

  * coarse trips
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

  * static trips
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
  echo "param trip_fall $select = $&static_fall"
  echo "param trip_rise $select = $&static_rise"
  if $select = 1
    set trip_fall = "$&static_fall"
    set trip_rise = "$&static_rise"
  end
end
if $valid = 0
  echo "detector parameters incomplete"
  quit 1
end

* ---------------------------------------------------------------------------
* Delay, -1.0 V range
* ---------------------------------------------------------------------------
* det falls on one pump packet that steps the well in 5 ns from half a
* packet above the static trip to half a packet below it, the mean overdrive
* of the packet that crosses the trip in the loop; the comparator is slower
* with less. det rises on a rated load ramp (0.1 mV/ns at VBB). Both delays
* run from the well crossing the static trip to det at vdd/2. The well is
* fed through 10 Ohm here, so the source is the well's waveform.
alterparam rng = 1
alterparam rwell = 10
let top_start = $trip_rise + 0.02
let hold = $trip_fall + @packet@ / 2
let foot = $trip_fall - @packet@ / 2
let rise_start = $trip_rise - 0.03
let rise_end = rise_start + 0.1e6 * 1.3e-6
set cross_fall = 2.0025e-6
set cross_rise = 3.6e-6
alterparam vstart = $&top_start
reset
alter vvbb pwl = [ 0 $&top_start 0.3e-6 $&top_start 1.3e-6 $&hold 2e-6 $&hold 2.005e-6 $&foot 3e-6 $&foot 3.001e-6 $&rise_start 3.3e-6 $&rise_start 4.6e-6 $&rise_end ]
tran 1n 4.6e-6
let before_fall = 1e99
let before_rise = 1e99
let tfall = 1e99
let trise = 1e99
meas tran before_fall find v(det) at=2e-6
meas tran before_rise find v(det) at=$cross_rise
meas tran tfall when v(det)=$half fall=1
meas tran trise when v(det)=$half rise=last
if (before_fall < $half) | (before_rise > $half) | (before_fall > 1e98) | (before_rise > 1e98)
  echo "det switched ahead of a trip"
  quit 1
end
if (tfall > 3e-6) | (trise > 1e98) | (trise < $cross_rise)
  echo "no det edge after a trip"
  quit 1
end
let delay_fall = (tfall - $cross_fall) * 1e9
let delay_rise = (trise - $cross_rise) * 1e9
echo "param delay_fall_ns = $&delay_fall"
echo "param delay_rise_ns = $&delay_rise"

quit 0
.endc
.end
