# ---------------------------------------------------------------------------
# regulation.tcl -- segment levels, ripple and junction bias
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record regulation.txt]
set times  [wave::column $record time]
set vbb    [wave::column $record v(vbb)]
set det    [wave::column $record v(xtop.det)]
set marker [wave::column $record v(seg)]
set half   [expr {[lindex [wave::column $record v(vdd)] end] / 2.0}]

# ---------------------------------------------------------------------------
# Segment means over whole ripple cycles
# ---------------------------------------------------------------------------

set bands {
    1 0v5 -0.55 -0.45
    2 0v5 -0.55 -0.45
    3 1v0 -1.06 -0.94
    4 1v0 -1.06 -0.94
}
set in_band 0
foreach {index level low high} $bands {
    if {[catch {
        lassign [cycles::window $times $marker $index] from to
        cycles::whole_mean $times $vbb $det $half $from $to
    } result]} {
        puts "note: segment $index has no mean: $result"
        continue
    }
    set mean [dict get $result mean]
    puts "level_${level}_v = [format %.4f $mean]"
    puts "cycles_segment_$index = [dict get $result cycles]"
    if {$mean >= $low && $mean <= $high} {
        incr in_band
    }
}
puts "segments_in_band = $in_band"

# ---------------------------------------------------------------------------
# Ripple, supply current at 20 uA and junctions
# ---------------------------------------------------------------------------

figure ripple_1v0_mv %.1f {
    lassign [cycles::window $times $marker 3] from to
    expr {1000.0 * [cycles::peak_to_peak $times $vbb $from $to]}
}
figure idd_1v0_20ua_ua %.2f {
    lassign [cycles::window $times $marker 3] from to
    set current [wave::column $record i(vdd)]
    expr {-1e6 * [dict get [cycles::whole_mean $times $current $det $half $from $to] mean]}
}

# ---------------------------------------------------------------------------
# Ready around reset and the range change
# ---------------------------------------------------------------------------
# Reset ends at 1 us and the range changes at 52 us. ready must rise after
# reset, fall within a few clocks of the change, and rise again only once
# the divider has settled.

set ready  [wave::column $record v(ready)]
set change 52e-6
figure ready_us %.2f {
    expr {1e6 * [cycles::first_after $times $ready $half rise 0]}
}
figure ready_before_change %.0f {
    expr {[cycles::at $times $ready [expr {$change - 0.1e-6}]] > $half}
}
figure ready_clear_ns %.0f {
    expr {1e9 * ([cycles::first_after $times $ready $half fall $change] - $change)}
}
figure ready_after_change_us %.2f {
    expr {1e6 * ([cycles::first_after $times $ready $half rise $change] - $change)}
}

figure junction_forward_mv %.0f {
    set from [first_burst_done $times $det $half]
    dict get [junction::worst $record [pump_junctions xtop.xanalog.xpump xtop.xanalog.] $from [lindex $times end]] mv
}
