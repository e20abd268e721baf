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

set zero [load_record startup_zero.txt]
figure bias_settle_us %.2f {
    bias_settle $zero
}
