# ---------------------------------------------------------------------------
# supply.tcl -- supply current over whole bursts
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record supply.txt]
set times  [wave::column $record time]
set det    [wave::column $record v(xtop.det)]
set half   [expr {[lindex [wave::column $record v(vdd)] end] / 2.0}]
set end    [lindex $times end]

# Standby starts once ready has stopped the control logic's clock; the
# whole bursts after it are averaged
set ready [cycles::first_after $times [wave::column $record v(ready)] $half rise 0]
set from  [expr {max(3e-6, $ready)}]
puts "ready_us = [format %.2f [expr {1e6 * $ready}]]"

figure idd_ua %.3f {
    set current [wave::column $record i(vdd)]
    expr {-1e6 * [dict get [cycles::whole_mean $times $current $det $half $from $end] mean]}
}
figure level_v %.4f {
    set vbb [wave::column $record v(vbb)]
    dict get [cycles::whole_mean $times $vbb $det $half $from $end] mean
}
figure junction_forward_mv %.0f {
    set from [expr {max(3e-6, [first_burst_done $times $det $half])}]
    dict get [junction::worst $record [pump_junctions xtop.xanalog.xpump xtop.xanalog.] $from $end] mv
}
