# ---------------------------------------------------------------------------
# test_cycles.tcl -- edges, cycle means and ripple known answers
# ---------------------------------------------------------------------------

# Sine, 1 MHz
set times {}
set sine {}
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend times $t
    lappend sine [expr {sin(2 * acos(-1) * 1e6 * $t)}]
}
check cross_rise_count {llength [cycles::crossings $times $sine 0.0 rise]} 2 0
check cross_rise_first {lindex [cycles::crossings $times $sine 0.0 rise] 0} 1e-6 1e-10
check cross_fall_first {lindex [cycles::crossings $times $sine 0.0 fall] 0} 0.5e-6 1e-10
check cross_level {lindex [cycles::crossings $times $sine 0.5 rise] 0} [expr {1e-6 / 12}] 1e-10
check_error cross_direction {cycles::crossings $times $sine 0.0 up} "*rise or fall*"
check first_after_rise {cycles::first_after $times $sine 0.0 rise 1.5e-6} 2e-6 1e-10
check first_after_fall {cycles::first_after $times $sine 0.0 fall 0.2e-6} 0.5e-6 1e-10
check_error first_after_none {cycles::first_after $times $sine 0.0 rise 1e-3} "*no rise crossing*"

# Ramp, mean over part of it
set ramp {}
foreach t $times {
    lappend ramp [expr {$t * 1e6}]
}
check mean_ramp {cycles::mean $times $ramp 0 1e-6} 0.5 1e-9
check mean_ramp_late {cycles::mean $times $ramp 1e-6 3e-6} 2.0 1e-9
check mean_between {cycles::mean $times $ramp 0.25e-6 0.5e-6} 0.375 1e-9
check_error mean_empty {cycles::mean $times $ramp 1e-6 1e-6} "*empty*"

# Sawtooth like VBB under a hysteretic pump
#   Rises from -0.53 to -0.49 over 0.8 T, falls back over 0.2 T, so its
#   mean is -0.51. The gate is high while it falls. A 2 us lead-in at
#   -0.3 V lies before the first edge and must not count.
proc sawtooth {period cycles lead} {
    set times {}
    set values {}
    set gate {}
    set step [expr {$period / 200.0}]
    for {set t 0.0} {$t < $lead} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values -0.3
        lappend gate 0.0
    }
    set total [expr {$lead + $cycles * $period}]
    for {set t $lead} {$t <= $total + 1e-15} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t - $lead, $period) / $period}]
        if {$phase < 0.8} {
            set y [expr {-0.53 + 0.04 * $phase / 0.8}]
            set g 0.0
        } else {
            set y [expr {-0.49 - 0.04 * ($phase - 0.8) / 0.2}]
            set g 1.8
        }
        lappend times $t
        lappend values $y
        lappend gate $g
    }
    return [list $times $values $gate]
}
lassign [sawtooth 4e-6 4 2e-6] st sv sg
check whole_mean {dict get [cycles::whole_mean $st $sv $sg 0.9 0 20e-6] mean} -0.51 0.0005
check whole_cycles {dict get [cycles::whole_mean $st $sv $sg 0.9 0 20e-6] cycles} 3 0
check whole_first {dict get [cycles::whole_mean $st $sv $sg 0.9 0 20e-6] from} 5.2e-6 20e-9
check ripple {cycles::peak_to_peak $st $sv 3e-6 20e-6} 0.04 1e-9
check ripple_lead {cycles::peak_to_peak $st $sv 0 20e-6} 0.23 1e-9
check_error ripple_empty {cycles::peak_to_peak $st $sv 30e-6 40e-6} "*no samples*"

# Fewer than two whole cycles must fail
lassign [sawtooth 4e-6 2 2e-6] st2 sv2 sg2
check_error whole_one_cycle {cycles::whole_mean $st2 $sv2 $sg2 0.9 0 20e-6} "*1 whole cycles*"
check_error whole_no_cycle {cycles::whole_mean $st $sv $sg 0.9 0 4e-6} "*0 whole cycles*"

# Segment windows from a marker column
set marks {0 0 1 1 1 0 2 2 0 1 4 4}
set mt {0 1 2 3 4 5 6 7 8 9 10 11}
check window_from {lindex [cycles::window $mt $marks 1] 0} 2 0
check window_to {lindex [cycles::window $mt $marks 2] 1} 7 0
check window_step {lindex [cycles::window $mt $marks 1] 1} 4 0
check window_last {lindex [cycles::window $mt $marks 4] 0} 10 0
check_error window_none {cycles::window $mt $marks 3} "*no window*"

# Settled level of an exponential approach under a 10 MHz gate
#   VBB approaches its final value with a 1 us time constant; after 20 us
#   the last two 2 us spans agree. With a 10 us time constant it still
#   moves and must fail.
proc approach {final start tau length} {
    set times {}
    set values {}
    set gate {}
    for {set k 0} {$k * 5e-9 <= $length + 1e-15} {incr k} {
        set t [expr {$k * 5e-9}]
        lappend times $t
        lappend values [expr {$final + ($start - $final) * exp(-$t / $tau)}]
        lappend gate [expr {fmod($t, 100e-9) < 50e-9 ? 1.0 : 0.0}]
    }
    return [list $times $values $gate]
}
lassign [approach -1.6 -1.2 1e-6 20e-6] times values gate
check settled_level {dict get [cycles::settled_mean $times $values $gate 0.5 2e-6 1e-3] mean} -1.6 1e-4
check settled_drift {dict get [cycles::settled_mean $times $values $gate 0.5 2e-6 1e-3] drift} 0.0 1e-6
lassign [approach 0.8 0.0 1e-6 20e-6] times values gate
check settled_positive {dict get [cycles::settled_mean $times $values $gate 0.5 2e-6 1e-3] mean} 0.8 1e-4
lassign [approach -1.6 -1.2 10e-6 20e-6] times values gate
check_error settled_moving {cycles::settled_mean $times $values $gate 0.5 2e-6 1e-3} "*still moving*"
check_error settled_no_gate {cycles::settled_mean $times $values [lrepeat [llength $times] 0.0] 0.5 2e-6 1e-3} "*whole cycles*"
check_error settled_too_long {cycles::settled_mean $times $values $gate 0.5 15e-6 1e-3} "*shorter than two spans*"
