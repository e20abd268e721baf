* model_divider -- divider parameters of the VBB model
* ---------------------------------------------------------------------------
* model_divider.sp -- tap line, string current and range settling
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

* VBB is held on a 200 pF well fed through 1 kOhm.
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
* Divider at the two levels, both ranges
* ---------------------------------------------------------------------------
foreach select 0 1
  foreach level 0.5 1.0
    alterparam rng = $select
    alterparam vstart = -$level
    reset
    op
    let supply_value = v(supply)
    set supply_value = "$&supply_value"
    let tap = v(xdetect.tap)
    let mid = v(xdetect.xdivider.mid)
    let current = -i(vvref) * 1e6
    echo "param tap $select $level = $&tap"
    echo "param mid $select $level = $&mid"
    echo "param divider $select $level = $&current"
  end
end

* ---------------------------------------------------------------------------
* Range settling
* ---------------------------------------------------------------------------
* VBB is held at -1.0 V while range rises at 0.2 us and falls at 6.2 us.
* The tap's distance from its settled value, 1 us and 5 us after each
* change, gives the time constant and the share of the old tap that the
* capacitors hold at the change.
alterparam rng = 0
alterparam vstart = -1.0
reset
alter vrange pwl = [ 0 0 0.2e-6 0 0.201e-6 $supply_value 6.2e-6 $supply_value 6.201e-6 0 ]
tran 10n 11.4e-6
meas tran tap_up_1 find v(xdetect.tap) at=1.2e-6
meas tran tap_up_5 find v(xdetect.tap) at=5.2e-6
meas tran tap_down_1 find v(xdetect.tap) at=7.2e-6
meas tran tap_down_5 find v(xdetect.tap) at=11.2e-6
echo "param tap_up_1 = $&tap_up_1"
echo "param tap_up_5 = $&tap_up_5"
echo "param tap_down_1 = $&tap_down_1"
echo "param tap_down_5 = $&tap_down_5"
quit 0
.endc
.end
