# ---------------------------------------------------------------------------
# cycles.tcl -- edges, whole-cycle means and ripple
# ---------------------------------------------------------------------------

namespace eval cycles {}

# Interpolated times at which y crosses level, rising or falling
proc cycles::crossings {times values level direction} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not $direction"
    }
    set found {}
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        set up   [expr {$y0 < $level && $y1 >= $level}]
        set down [expr {$y0 > $level && $y1 <= $level}]
        if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
            lappend found [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $found
}

# First crossing after time after, rising or falling; an error if none
proc cycles::first_after {times values level direction after} {
    foreach t [cycles::crossings $times $values $level $direction] {
        if {$t > $after} {
            return $t
        }
    }
    error "no $direction crossing of $level after $after"
}

# Value at time t, linear between samples
proc cycles::at {times values t} {
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    if {$t <= $t0} {
        return $y0
    }
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        if {$t <= $t1} {
            if {$t1 == $t0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return $y0
}

# Time average over [from, to], trapezoidal
proc cycles::mean {times values from to} {
    if {!($to > $from)} {
        error "empty averaging span $from to $to"
    }
    set area 0.0
    set tp $from
    set yp [cycles::at $times $values $from]
    foreach t $times y $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($y + $yp) * ($t - $tp)}]
        set tp $t
        set yp $y
    }
    set yend [cycles::at $times $values $to]
    set area [expr {$area + 0.5 * ($yend + $yp) * ($to - $tp)}]
    return [expr {$area / ($to - $from)}]
}

# Mean of y over the whole cycles of gate inside [from, to]
#   A cycle runs from one rising edge of gate to the next. Fewer than
#   two whole cycles is an error, not a figure.
proc cycles::whole_mean {times values gate threshold from to} {
    set edges {}
    foreach t [cycles::crossings $times $gate $threshold rise] {
        if {$t >= $from && $t <= $to} {
            lappend edges $t
        }
    }
    set count [expr {[llength $edges] - 1}]
    if {$count < 2} {
        error "[expr {max($count, 0)}] whole cycles between $from and $to, at least 2 needed"
    }
    set first [lindex $edges 0]
    set last [lindex $edges end]
    return [dict create mean [cycles::mean $times $values $first $last] \
                cycles $count from $first to $last]
}

# Peak-to-peak of y over [from, to]
proc cycles::peak_to_peak {times values from to} {
    set low Inf
    set high -Inf
    foreach t $times y $values {
        if {$t < $from || $t > $to} {
            continue
        }
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    if {$low == Inf} {
        error "no samples between $from and $to"
    }
    return [expr {$high - $low}]
}

# Longest run of samples where a marker column equals index
#   A marker step passes other indices for a sample or two, so only the
#   longest run counts as the segment's window.
proc cycles::window {times marker index} {
    set best {}
    set bestspan 0
    set from {}
    foreach t $times m $marker {
        if {abs($m - $index) < 0.25} {
            if {$from eq ""} {
                set from $t
            }
            if {$t - $from > $bestspan} {
                set bestspan [expr {$t - $from}]
                set best [list $from $t]
            }
        } else {
            set from {}
        }
    }
    if {$best eq ""} {
        error "no window marked $index"
    }
    return $best
}

# Mean of y over the whole cycles of gate in the last span, with its drift
#   The drift is that mean less the mean over the span before it. A level
#   that moves by more than tolerance between the two has not settled, and
#   is an error rather than a figure.
proc cycles::settled_mean {times values gate threshold span tolerance} {
    set end   [lindex $times end]
    set split [expr {$end - $span}]
    if {$split - $span < [lindex $times 0]} {
        error "record shorter than two spans of [format %.2f [expr {1e6 * $span}]] us"
    }
    set late  [cycles::whole_mean $times $values $gate $threshold $split $end]
    set early [cycles::whole_mean $times $values $gate $threshold [expr {$split - $span}] $split]
    set drift [expr {[dict get $late mean] - [dict get $early mean]}]
    if {abs($drift) > $tolerance} {
        error "level still moving by [format %.2f [expr {1e3 * $drift}]] mV from one span to the next"
    }
    return [dict create mean [dict get $late mean] drift $drift]
}
