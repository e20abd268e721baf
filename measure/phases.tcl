# ---------------------------------------------------------------------------
# phases.tcl -- phase pulses, runts and whole half cycles
# ---------------------------------------------------------------------------

namespace eval phases {}

# Complete pulses between crossings of level: {polarity start end}
#   The stretch before the first crossing and after the last is no pulse.
proc phases::pulses {times values level} {
    set edges {}
    foreach direction {rise fall} {
        foreach t [cycles::crossings $times $values $level $direction] {
            lappend edges [list $t $direction]
        }
    }
    set edges [lsort -real -index 0 $edges]
    set pulses {}
    foreach first [lrange $edges 0 end-1] second [lrange $edges 1 end] {
        set polarity [expr {[lindex $first 1] eq "rise" ? "high" : "low"}]
        lappend pulses [list $polarity [lindex $first 0] [lindex $second 0]]
    }
    return $pulses
}

# Shortest complete pulse of the named columns, in s
proc phases::shortest {record names level} {
    set times [wave::column $record time]
    set shortest Inf
    foreach name $names {
        foreach pulse [phases::pulses $times [wave::column $record $name] $level] {
            lassign $pulse polarity start end
            set shortest [expr {min($shortest, $end - $start)}]
        }
    }
    if {$shortest == Inf} {
        error "no complete pulse on [join $names {, }]"
    }
    return $shortest
}

# Excursions that leave one rail band and return without reaching the other
#   The bands are below low and above high; a sample between them is in
#   passage. A passage that ends in the band it left is a runt.
proc phases::runts {times values low high} {
    if {!($high > $low)} {
        error "empty passage $low to $high"
    }
    set runts 0
    set band {}
    set passing 0
    foreach value $values {
        if {$value < $low} {
            set now low
        } elseif {$value > $high} {
            set now high
        } else {
            set passing 1
            continue
        }
        if {$passing && $now eq $band} {
            incr runts
        }
        set passing 0
        set band $now
    }
    return $runts
}

# Whole half cycles of one half: every high pulse of the pump clock holds
# exactly one low pulse of its gate clock, and every gate clock low pulse
# lies inside a pump clock high pulse. Returns the count of half cycles
# that break this, each counted once.
proc phases::broken_halves {record pump gate level} {
    set times [wave::column $record time]
    set highs {}
    foreach pulse [phases::pulses $times [wave::column $record $pump] $level] {
        if {[lindex $pulse 0] eq "high"} {
            lappend highs [lrange $pulse 1 2]
        }
    }
    set lows {}
    foreach pulse [phases::pulses $times [wave::column $record $gate] $level] {
        if {[lindex $pulse 0] eq "low"} {
            lappend lows [lrange $pulse 1 2]
        }
    }
    set broken 0
    set held {}
    foreach high $highs {
        lassign $high rise fall
        set inside 0
        foreach low $lows {
            lassign $low down up
            if {$down > $rise && $up < $fall} {
                incr inside
                lappend held $low
            }
        }
        if {$inside != 1} {
            incr broken
        }
    }
    foreach low $lows {
        if {$low ni $held} {
            incr broken
        }
    }
    return $broken
}
