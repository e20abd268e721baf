# ---------------------------------------------------------------------------
# model.tcl -- block parameters and loop figures for the VBB model
# ---------------------------------------------------------------------------

namespace eval model {}

# Figures printed by a deck as "param NAME = NUMBER"
#   A marked line whose value is not a number is an error, so a failed
#   measurement cannot pass as a missing one.
proc model::read_figures {path} {
    if {![file readable $path]} {
        error "log $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set figures [dict create]
    foreach line $lines {
        if {![regexp {^param (.+?) = ?(.*)$} [string trim $line] -> name value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "log $path: $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# One figure by name
proc model::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [dict get $figures $name]
}

# ---------------------------------------------------------------------------
# Pump
# ---------------------------------------------------------------------------

# Mean of values over each {from to} window
proc model::window_means {times values windows} {
    set means {}
    foreach window $windows {
        lassign $window from to
        if {$from < [lindex $times 0] || $to > [lindex $times end]} {
            error "window $from to $to lies outside the record"
        }
        lappend means [cycles::mean $times $values $from $to]
    }
    return $means
}

# Mean delay from each clock edge to the centroid of the charge that
# leaves VBB in the half period after it
#   current is the held well source's current, negative while the pump
#   takes charge out of VBB.
proc model::packet_delay {times current edges half} {
    set delays {}
    foreach edge $edges {
        set charge 0.0
        set moment 0.0
        set t0 [lindex $times 0]
        set i0 [lindex $current 0]
        foreach t1 [lrange $times 1 end] i1 [lrange $current 1 end] {
            # ngspice writes two samples at one time at a breakpoint
            if {$t1 > $t0 && $t1 > $edge && $t0 < $edge + $half} {
                set a [expr {max($t0, $edge)}]
                set b [expr {min($t1, $edge + $half)}]
                set ia [expr {$i0 + ($i1 - $i0) * ($a - $t0) / ($t1 - $t0)}]
                set ib [expr {$i0 + ($i1 - $i0) * ($b - $t0) / ($t1 - $t0)}]
                set piece [expr {-0.5 * ($ia + $ib) * ($b - $a)}]
                set charge [expr {$charge + $piece}]
                set moment [expr {$moment + $piece * (0.5 * ($a + $b) - $edge)}]
            }
            set t0 $t1
            set i0 $i1
        }
        if {!($charge > 0)} {
            error "no charge leaves VBB after the edge at $edge"
        }
        lappend delays [expr {$moment / $charge}]
    }
    if {[llength $delays] == 0} {
        error "no clock edge to measure a packet from"
    }
    return [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
}

# Time from start to the first of several edge lists after it
proc model::first_after {start args} {
    set first Inf
    foreach edges $args {
        foreach edge $edges {
            if {$edge > $start} {
                set first [expr {min($first, $edge)}]
                break
            }
        }
    }
    if {$first == Inf} {
        error "no edge after $start"
    }
    return [expr {$first - $start}]
}

# ---------------------------------------------------------------------------
# Divider
# ---------------------------------------------------------------------------

# Tap line through two operating points: gain (tap per VBB) and the VBB at
# which the tap sits at 0 V
proc model::tap_line {vbb_a tap_a vbb_b tap_b} {
    if {$vbb_a == $vbb_b} {
        error "two operating points at one VBB"
    }
    set gain [expr {($tap_a - $tap_b) / double($vbb_a - $vbb_b)}]
    if {!($gain > 0)} {
        error "tap gain $gain is not positive"
    }
    return [dict create gain $gain null [expr {$vbb_a - $tap_a / $gain}]]
}

# Time constant from the tap's distance to its settled value at two times
proc model::settle_tau {time_a error_a time_b error_b} {
    if {!($time_b > $time_a)} {
        error "settling samples out of order"
    }
    if {$error_a * $error_b <= 0 || abs($error_b) >= abs($error_a)} {
        error "tap error $error_a then $error_b is not a decay"
    }
    return [expr {($time_b - $time_a) / log($error_a / $error_b)}]
}

# Share of the old-to-new tap step still held at the change
proc model::settle_share {time error tau step} {
    if {$step == 0} {
        error "no tap step to share"
    }
    return [expr {$error * exp($time / $tau) / $step}]
}

# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

# Mean, peak-to-peak ripple and period over the whole ripple cycles after
# the first, within [from, to]
#   A cycle runs from one rising edge of det to the next. The first cycle
#   holds the start-up and is left out; fewer than three cycles after it is
#   an error.
proc model::loop {times vbb det threshold {from -Inf} {to Inf}} {
    set edges {}
    foreach edge [cycles::crossings $times $det $threshold rise] {
        if {$edge >= $from && $edge <= $to} {
            lappend edges $edge
        }
    }
    set count [expr {[llength $edges] - 2}]
    if {$count < 3} {
        error "[expr {max($count, 0)}] whole cycles after the first, at least 3 needed"
    }
    set from [lindex $edges 1]
    set to [lindex $edges end]
    return [dict create \
                mean   [cycles::mean $times $vbb $from $to] \
                ripple [cycles::peak_to_peak $times $vbb $from $to] \
                period [expr {($to - $from) / $count}] \
                cycles $count from $from to $to]
}

# Model against transistors: each difference as a magnitude
proc model::agreement {model spice} {
    set result [dict create]
    foreach name {mean ripple period} {
        dict set result $name [expr {abs([dict get $model $name] - [dict get $spice $name])}]
    }
    return $result
}
