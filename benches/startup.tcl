# ---------------------------------------------------------------------------
# startup.tcl -- VBB and bias settling from the start of the ramp
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

# Bias current design value; under half of it the bias has not started
set bias_design 0.25e-6

# Settling of the bias current into 10% of its final value
proc bias_settle {record} {
    set times [wave::column $record time]
    set bias  [wave::column $record ibias]
    set final [lindex $bias end]
    puts "bias_final_ua = [format %.4f [expr {1e6 * $final}]]"
    if {$final < 0.5 * $::bias_design} {
        error "settled bias current [format %.4f [expr {1e6 * $final}]] uA is under half its design value"
    }
    expr {1e6 * [settle::time $times $bias [expr {0.9 * $final}] [expr {1.1 * $final}] 0]}
}

set ramp [load_record startup.txt]
figure vbb_settle_us %.2f {
    expr {1e6 * [settle::time [wave::column $ramp time] [wave::column $ramp v(vbb)] -1.1 -0.9 0]}
}
figure bias_settle_us %.2f {
    bias_settle $ramp
}

set zero [load_record startup_zero.txt]
figure bias_settle_us %.2f {
    bias_settle $zero
}
