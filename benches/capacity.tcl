# ---------------------------------------------------------------------------
# capacity.tcl -- average pump current and junction bias
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record capacity.txt]
set times  [wave::column $record time]

# Whole clock periods after 1 us of start-up
figure iout_ua %.2f {
    set current [wave::column $record i(vwell)]
    expr {-1e6 * [cycles::mean $times $current 1e-6 3e-6]}
}
figure junction_forward_mv %.0f {
    dict get [junction::worst $record [pump_junctions xpump] 1e-6 [lindex $times end]] mv
}
