# ---------------------------------------------------------------------------
# bias.tcl -- bias settling from the ramp and the zero state
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set ramp [load_record bias.txt]
figure bias_settle_us %.2f {
    bias_settle $ramp
}

set zero [load_record bias_zero.txt]
figure bias_settle_us %.2f {
    bias_settle $zero
}
