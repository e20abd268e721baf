# ---------------------------------------------------------------------------
# longstop.tcl -- drifted state and junctions at the restart
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record longstop.txt]
set times  [wave::column $record time]
set half   [expr {[lindex [wave::column $record v(vdd)] end] / 2.0}]

# The marker steps at the first clock edge after the stop
set restart [cycles::first_after $times [wave::column $record v(mark)] 0.5 rise 0]
set before  [expr {$restart - 2e-9}]

# Drifted state just before the restart
foreach node {pump_a pump_b gate_a gate_b wg_a wg_b} {
    figure ${node}_v %.4f {
        cycles::at $times [wave::column $record v(xpump.$node)] $before
    }
}
foreach node {pwell_a pwell_b nwell_a nwell_b} {
    figure ${node}_v %.4f {
        cycles::at $times [wave::column $record v($node)] $before
    }
}

# Junctions before the stop and over the restart
figure running_junction_mv %.0f {
    dict get [junction::worst $record [pump_junctions xpump ""] 0 1e-6] mv
}
figure restart_junction_mv %.0f {
    set worst [junction::worst $record [pump_junctions xpump ""] $restart [lindex $times end]]
    lassign [dict get $worst at] anode cathode time
    puts "worst junction: $anode over $cathode at [format %.3f [expr {1e6 * ($time - $restart)}]] us after the restart"
    dict get $worst mv
}
