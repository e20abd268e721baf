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
figure junction_forward_mv %.0f {
    set from [first_burst_done $times $det $half]
    dict get [junction::worst $record [pump_junctions xtop.xpump xtop.] $from [lindex $times end]] mv
}
