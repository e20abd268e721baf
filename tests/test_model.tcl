# ---------------------------------------------------------------------------
# test_model.tcl -- VBB model parameter and loop known answers
# ---------------------------------------------------------------------------

# Deck figures
set logged [model::read_figures [case model_log_good.txt]]
check figures_count {dict size $logged} 4 0
check figures_trip {model::figure $logged "trip_fall 1"} -1.00138 0
check figures_tap {model::figure $logged "tap 0 0.5"} -0.00637199 0
check figures_delay {model::figure $logged delay_rise_ns} 71.69 0
check_error figures_absent {model::figure $logged coarse_fall} "*no figure*"
check_error figures_empty {model::read_figures [case model_log_garbled.txt]} "*tap_down_5*not a number*"
check_error figures_nan {model::read_figures [case model_log_nan.txt]} "*not a number*"
check_error figures_missing {model::read_figures [case model_log_none.txt]} "*missing*"

# Held-well current, two levels
#   -90 uA for 450 ns, then -60 uA, with a 1 ns step between
set times {}
set held {}
for {set k 0} {$k <= 800} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend times $t
    lappend held [expr {$t < 450e-9 ? -90e-6 : -60e-6}]
}
set means [model::window_means $times $held {{100e-9 400e-9} {500e-9 800e-9}}]
check window_first {lindex $means 0} -90e-6 1e-12
check window_second {lindex $means 1} -60e-6 1e-12
check_error window_outside {model::window_means $times $held {{500e-9 900e-9}}} "*outside*"

# Packets: a triangle of charge out of VBB, 8 to 16 ns after each edge,
# with its centroid 12 ns after it, and a smaller return 30 ns after it
proc packets {sign} {
    set times {}
    set current {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.1e-9}]
        set phase [expr {fmod($t, 50e-9)}]
        set i 0.0
        if {$phase >= 8e-9 && $phase < 16e-9} {
            set i [expr {-1e-3 * (1.0 - abs($phase - 12e-9) / 4e-9)}]
        } elseif {$phase >= 29e-9 && $phase < 31e-9} {
            set i 0.1e-3
        }
        lappend times $t
        lappend current [expr {$sign * $i}]
    }
    return [list $times $current]
}
lassign [packets 1] pt pi
set centroid [expr {(12e-9 * 4e-12 - 30e-9 * 0.2e-12) / (4e-12 - 0.2e-12)}]
check packet_delay {model::packet_delay $pt $pi {100e-9 150e-9 200e-9} 50e-9} $centroid 0.05e-9
lassign [packets -1] nt ni
check_error packet_sign {model::packet_delay $nt $ni {100e-9 150e-9} 50e-9} "*no charge*"
check_error packet_none {model::packet_delay $pt $pi {} 50e-9} "*no clock edge*"

# The same with one sample repeated at its time, as ngspice writes at a
# breakpoint
set k 1120
set rt [linsert $pt $k [lindex $pt $k]]
set ri [linsert $pi $k [lindex $pi $k]]
check packet_repeated_time {model::packet_delay $rt $ri {100e-9 150e-9 200e-9} 50e-9} $centroid 0.05e-9

# First edge after a start, from either list in either order
check first_after {model::first_after 297e-9 {352e-9 452e-9} {402e-9 502e-9}} 55e-9 1e-15
check first_after_swapped {model::first_after 297e-9 {402e-9 502e-9} {352e-9 452e-9}} 55e-9 1e-15
check first_after_skips {model::first_after 297e-9 {252e-9 352e-9} {302e-9}} 5e-9 1e-15
check_error first_after_none {model::first_after 297e-9 {252e-9} {}} "*no edge*"

# Tap line, tap = 0.5 (VBB + 1.0) and tap = 0.67 (VBB + 0.49)
set line [model::tap_line -0.5 0.25 -1.0 0.0]
check tap_gain {dict get $line gain} 0.5 1e-12
check tap_null {dict get $line null} -1.0 1e-12
set line [model::tap_line -1.0 -0.3417 -0.5 -0.0067]
check tap_gain_swapped {dict get $line gain} 0.67 1e-9
check tap_null_swapped {dict get $line null} -0.49 1e-9
check_error tap_one_point {model::tap_line -0.5 0.25 -0.5 0.0} "*one VBB*"
check_error tap_inverted {model::tap_line -0.5 0.0 -1.0 0.25} "*not positive*"

# Settling, 0.34 V held at the change and decaying with 2.6 us
set e1 [expr {0.34 * exp(-1e-6 / 2.6e-6)}]
set e5 [expr {0.34 * exp(-5e-6 / 2.6e-6)}]
check settle_tau {model::settle_tau 1e-6 $e1 5e-6 $e5} 2.6e-6 1e-12
check settle_tau_negative {model::settle_tau 1e-6 [expr {-$e1}] 5e-6 [expr {-$e5}]} 2.6e-6 1e-12
check settle_share {model::settle_share 1e-6 $e1 2.6e-6 0.34} 1.0 1e-9
check settle_share_half {model::settle_share 1e-6 [expr {$e1 / 2}] 2.6e-6 -0.34} -0.5 1e-9
check_error settle_order {model::settle_tau 5e-6 $e5 1e-6 $e1} "*out of order*"
check_error settle_growth {model::settle_tau 1e-6 $e5 5e-6 $e1} "*not a decay*"
check_error settle_sign {model::settle_tau 1e-6 $e1 5e-6 [expr {-$e5}]} "*not a decay*"
check_error settle_no_step {model::settle_share 1e-6 $e1 2.6e-6 0.0} "*no tap step*"

# Loop figures on the sawtooth of the cycle tests
#   Four 4 us cycles after a 2 us lead-in: edges at 5.2, 9.2, 13.2 and
#   17.2 us, so three whole cycles follow the first one.
lassign [sawtooth 4e-6 5 2e-6] st sv sg
set loop [model::loop $st $sv $sg 0.9]
check loop_mean {dict get $loop mean} -0.51 0.0005
check loop_ripple {dict get $loop ripple} 0.04 1e-9
check loop_period {dict get $loop period} 4e-6 1e-9
check loop_cycles {dict get $loop cycles} 3 0
check loop_from {dict get $loop from} 9.2e-6 20e-9
check_error loop_window {model::loop $st $sv $sg 0.9 0 15e-6} "*1 whole cycles*"
lassign [sawtooth 4e-6 3 2e-6] st3 sv3 sg3
check_error loop_short {model::loop $st3 $sv3 $sg3 0.9} "*1 whole cycles*"

# Agreement as magnitudes, in both orders
set low  [dict create mean -1.0050 ripple 0.046 period 0.50e-6]
set high [dict create mean -0.9970 ripple 0.041 period 0.44e-6]
check agree_mean {dict get [model::agreement $low $high] mean} 0.008 1e-12
check agree_mean_swapped {dict get [model::agreement $high $low] mean} 0.008 1e-12
check agree_ripple {dict get [model::agreement $high $low] ripple} 0.005 1e-12
check agree_period {dict get [model::agreement $low $high] period} 0.06e-6 1e-15
