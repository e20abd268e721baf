# ---------------------------------------------------------------------------
# supply.tcl -- supply current over whole bursts
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record supply.txt]
set times  [wave::column $record time]
set det    [wave::column $record v(xtop.det)]
set half   [expr {[lindex [wave::column $record v(vdd)] end] / 2.0}]
set end    [lindex $times end]

# Bursts start at det rising; the first 3 us settle
figure idd_ua %.3f {
    set current [wave::column $record i(vdd)]
    expr {-1e6 * [dict get [cycles::whole_mean $times $current $det $half 3e-6 $end] mean]}
}
figure level_v %.4f {
    set vbb [wave::column $record v(vbb)]
    dict get [cycles::whole_mean $times $vbb $det $half 3e-6 $end] mean
}
figure junction_forward_mv %.0f {
    set from [expr {max(3e-6, [first_burst_done $times $det $half])}]
    dict get [junction::worst $record [pump_junctions xtop.xpump xtop.] $from $end] mv
}
