# ---------------------------------------------------------------------------
# startup.tcl -- VBB and bias settling from the start of the ramp
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set ramp [load_record startup.txt]
figure vbb_settle_us %.2f {
    expr {1e6 * [settle::time [wave::column $ramp time] [wave::column $ramp v(vbb)] -1.1 -0.9 0]}
}
figure bias_settle_us %.2f {
    bias_settle $ramp
}

# Junctions once vdd has passed 1.2 V, where the followers have their drive
figure junction_forward_mv %.0f {
    set times [wave::column $ramp time]
    set from  [cycles::first_after $times [wave::column $ramp v(vdd)] 1.2 rise 0]
    set worst [junction::worst $ramp [pump_junctions xtop.xpump xtop.] $from [lindex $times end]]
    lassign [dict get $worst at] anode cathode time
    puts "worst junction: $anode over $cathode at [format %.2f [expr {1e6 * $time}]] us"
    dict get $worst mv
}

set zero [load_record startup_zero.txt]
figure bias_settle_us %.2f {
    bias_settle $zero
}
