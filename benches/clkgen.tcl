# ---------------------------------------------------------------------------
# clkgen.tcl -- half cycles per burst, restart delay, phase edges
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record clkgen.txt]
set times  [wave::column $record time]
set supply [lindex [wave::column $record v(vdd)] 0]
set phases {clk1 clk2 clk3 clk4}

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

proc crossings_of {name fraction direction} {
    global record times supply
    cycles::crossings $times [wave::column $record v($name)] \
        [expr {$fraction * $supply}] $direction
}

proc between {list from to} {
    set found {}
    foreach t $list {
        if {$t >= $from && $t < $to} {
            lappend found $t
        }
    }
    return $found
}

# 10-90 % time of the edge through each 50 % crossing
proc edge_times {name} {
    set spans {}
    foreach {direction start finish} {rise 0.1 0.9 fall 0.9 0.1} {
        set before [crossings_of $name $start $direction]
        set after  [crossings_of $name $finish $direction]
        foreach middle [crossings_of $name 0.5 $direction] {
            set first [lindex [between $before -Inf $middle] end]
            set last  [lindex [between $after $middle Inf] 0]
            if {$first eq "" || $last eq ""} {
                error "$direction edge of $name at $middle s is not complete"
            }
            lappend spans [expr {$last - $first}]
        }
    }
    return $spans
}

# ---------------------------------------------------------------------------
# Bursts
# ---------------------------------------------------------------------------
# A burst runs from the start of a det ramp to the start of the next. The
# ramp start is extrapolated from its 10 and 90 % points, which is exact for
# the linear stimulus.

set ramp_low  [crossings_of dets 0.1 rise]
set ramp_high [crossings_of dets 0.9 rise]
set det_rise  [crossings_of det 0.5 rise]
set det_fall  [crossings_of det 0.5 fall]
set clock_rise [crossings_of clk 0.5 rise]
set clock_fall [crossings_of clk 0.5 fall]

set starts {}
foreach low $ramp_low high $ramp_high {
    lappend starts [expr {$low - ($high - $low) / 8.0}]
}
set ends [concat [lrange $starts 1 end] [lindex $times end]]

set count(rise) {}
set count(fall) {}
set restart {}
set problems {}
foreach start $starts end $ends {
    set label [format "burst at %.1f ns" [expr {$start * 1e9}]]
    set up   [lindex [between $det_rise $start $end] 0]
    set down [lindex [between $det_fall [expr {$up eq "" ? $end : $up}] $end] 0]
    if {$up eq "" || $down eq ""} {
        lappend problems "$label: det has no full pulse"
        continue
    }

    # Clock edge that the burst covers
    set risen  [between $clock_rise $up $down]
    set fallen [between $clock_fall $up $down]
    if {[llength $risen] + [llength $fallen] != 1} {
        lappend problems "$label: det covers [llength $risen] rising and [llength $fallen] falling clock edges"
        continue
    }
    set sampled [expr {[llength $risen] ? "rise" : "fall"}]

    # Half cycles, one transition of every phase each
    set transitions 0
    foreach name $phases {
        incr transitions [llength [between [crossings_of $name 0.5 rise] $start $end]]
        incr transitions [llength [between [crossings_of $name 0.5 fall] $start $end]]
    }
    set half_cycles [expr {$transitions / double([llength $phases])}]
    lappend count($sampled) $half_cycles

    # First transfer after det
    set first Inf
    foreach name {clk3 clk4} {
        set edge [lindex [between [crossings_of $name 0.5 rise] $start $end] 0]
        if {$edge ne ""} {
            set first [expr {min($first, $edge)}]
        }
    }
    if {$first == Inf} {
        lappend problems "$label: no clk3 or clk4 rising edge"
        continue
    }
    set delay [expr {($first - $start) * 1e9}]
    lappend restart $delay
    puts [format "%s: sampled on the %s edge, %g half cycles, restart %.2f ns" \
              $label $sampled $half_cycles $delay]
}
foreach problem $problems {
    puts "note: $problem"
}

# Count of the burst furthest from one half cycle, per sampling edge
proc worst_count {counts} {
    if {[llength $counts] == 0} {
        error "no burst sampled on this edge"
    }
    set worst [lindex $counts 0]
    foreach value $counts {
        if {abs($value - 1) > abs($worst - 1)} {
            set worst $value
        }
    }
    return $worst
}

# A burst that could not be judged fails the row rather than drop out of it
proc judged {script} {
    if {[llength $::problems]} {
        error "[llength $::problems] bursts not judged"
    }
    uplevel 1 $script
}

figure burst_half_cycles %g {judged {worst_count $count(rise)}}
figure burst_half_cycles %g {judged {worst_count $count(fall)}}
figure restart_ns %.2f {
    judged {
        if {[llength $restart] != [llength $starts]} {
            error "restart measured on [llength $restart] of [llength $starts] bursts"
        }
        tcl::mathfunc::max {*}$restart
    }
}

# ---------------------------------------------------------------------------
# Phase edges over the run
# ---------------------------------------------------------------------------

figure gap_min_ns %.2f {
    set edges {}
    foreach name $phases {
        lappend edges {*}[crossings_of $name 0.5 rise] {*}[crossings_of $name 0.5 fall]
    }
    set edges [lsort -real $edges]
    if {[llength $edges] < 2} {
        error "fewer than two phase edges"
    }
    set smallest Inf
    foreach previous [lrange $edges 0 end-1] next [lrange $edges 1 end] {
        set smallest [expr {min($smallest, $next - $previous)}]
    }
    expr {$smallest * 1e9}
}
figure edge_max_ns %.2f {
    set spans {}
    foreach name $phases {
        lappend spans {*}[edge_times $name]
    }
    if {[llength $spans] == 0} {
        error "no phase edges"
    }
    expr {[tcl::mathfunc::max {*}$spans] * 1e9}
}
