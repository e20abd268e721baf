# ---------------------------------------------------------------------------
# clockstop.tcl -- junction bias across a clock stop
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record clockstop.txt]
set times  [wave::column $record time]

# The first microsecond settles the boosted nodes from the operating point
figure junction_forward_mv %.0f {
    dict get [junction::worst $record [pump_junctions xpump ""] 1e-6 [lindex $times end]] mv
}

# The restart alone, from the first edge after the stop
figure restart_junction_mv %.0f {
    dict get [junction::worst $record [pump_junctions xpump ""] 21.9e-6 [lindex $times end]] mv
}
