# ---------------------------------------------------------------------------
# test_phases.tcl -- phase pulse and half cycle known answers
# ---------------------------------------------------------------------------

# Clock levels on a 0.1 ns grid from 280 to 400 ns, 1.8 V swing, 0.5 ns
# edges. Each argument is a list of {time level} breakpoints in ns.
proc phase_record {args} {
    set record [dict create time {}]
    set names {}
    foreach {name points} $args {
        lappend names $name
        dict set record $name {}
    }
    for {set k 2800} {$k <= 4000} {incr k} {
        set t [expr {$k * 0.1}]
        dict lappend record time [expr {$t * 1e-9}]
        foreach {name points} $args {
            set value [lindex $points 0 1]
            foreach point $points {
                lassign $point at level
                if {$t >= $at + 0.5} {
                    set value $level
                } elseif {$t > $at} {
                    set value [expr {$value + ($level - $value) * ($t - $at) / 0.5}]
                }
            }
            dict lappend record $name $value
        }
    }
    return $record
}

# Half A from 300 ns, half B from 350 ns
set clean {
    v(clk4) {{0 0} {300 1.8} {327 0}}
    v(clk2) {{0 1.8} {304 0} {321 1.8}}
    v(clk3) {{0 0} {350 1.8} {374 0}}
    v(clk1) {{0 1.8} {354 0} {366 1.8}}
}
set record [phase_record {*}$clean]
check phases_pulse_count {llength [phases::pulses [dict get $record time] [dict get $record v(clk2)] 0.9]} 1 0
check phases_shortest {expr {1e9 * [phases::shortest $record {v(clk1) v(clk2) v(clk3) v(clk4)} 0.9]}} 12 0.01
check phases_shortest_order {expr {1e9 * [phases::shortest $record {v(clk4) v(clk3) v(clk2) v(clk1)} 0.9]}} 12 0.01
check phases_shortest_one {expr {1e9 * [phases::shortest $record {v(clk2)} 0.9]}} 17 0.01
check phases_whole_a {phases::broken_halves $record v(clk4) v(clk2) 0.9} 0 0
check phases_whole_b {phases::broken_halves $record v(clk3) v(clk1) 0.9} 0 0

# Half A started and reversed: clk4 low for 3.5 ns inside its pulse
set reversed [dict replace $clean v(clk4) {{0 0} {300 1.8} {310 0} {313.5 1.8} {327 0}}]
set record [phase_record {*}$reversed]
check phases_reversed_short {expr {1e9 * [phases::shortest $record {v(clk4) v(clk2)} 0.9]}} 3.5 0.01
check phases_reversed_a {phases::broken_halves $record v(clk4) v(clk2) 0.9} 3 0
check phases_reversed_b {phases::broken_halves $record v(clk3) v(clk1) 0.9} 0 0

# A gate clock low pulse with no pump clock around it
set stray [dict replace $clean v(clk1) {{0 1.8} {354 0} {366 1.8} {380 0} {385 1.8}}]
set record [phase_record {*}$stray]
check phases_stray {phases::broken_halves $record v(clk3) v(clk1) 0.9} 1 0

# Runts: a dip to 1.0 V on clk4 and a bump to 1.0 V on clk3, in either
# column; 0.3 V kicks stay in their band
set runt [dict replace $clean v(clk4) {{0 0} {300 1.8} {310 1.0} {311 1.8} {327 0}} \
              v(clk3) {{0 0} {340 0.3} {341 0} {350 1.8} {374 0}}]
set record [phase_record {*}$runt]
set times [dict get $record time]
check phases_runt_dip {phases::runts $times [dict get $record v(clk4)] 0.54 1.26} 1 0
check phases_kick {phases::runts $times [dict get $record v(clk3)] 0.54 1.26} 0 0
check phases_runt_whole {phases::broken_halves $record v(clk4) v(clk2) 0.9} 0 0
set bump [dict replace $clean v(clk3) {{0 0} {340 1.0} {341 0} {350 1.8} {374 0}}]
set record [phase_record {*}$bump]
check phases_runt_bump {phases::runts [dict get $record time] [dict get $record v(clk3)] 0.54 1.26} 1 0
check phases_edges_no_runt {phases::runts [dict get $record time] [dict get $record v(clk4)] 0.54 1.26} 0 0

# Missing and garbled inputs
check_error phases_missing {phases::shortest $record {v(clk9)} 0.9} "*no column*"
check_error phases_flat {
    phases::shortest [dict create time {0 1 2} v(a) {0 0 0}] {v(a)} 0.9
} "*no complete pulse*"
check_error phases_band {phases::runts {0 1} {0 1} 1.2 0.6} "*empty passage*"
