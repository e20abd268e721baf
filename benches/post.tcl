# ---------------------------------------------------------------------------
# post.tcl -- shared set-up for the bench post scripts
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
foreach script [lsort [glob [file join $root measure *.tcl]]] {
    source $script
}

# Run folder of this bench
proc run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    return $::env(SIGNOFF_DIR)
}

# Record written by the deck; a record that can't be read ends the run
proc load_record {name} {
    if {[catch {wave::read [file join [run_dir] $name]} record]} {
        puts stderr $record
        exit 1
    }
    return $record
}

# Print a figure, or a note where its measurement failed
proc figure {name format script} {
    if {[catch {uplevel 1 $script} value]} {
        puts "note: $name not measured: $value"
        return 0
    }
    puts "$name = [format $format $value]"
    return 1
}

# Pump junctions that must not be forward-biased
#   Transfer p-wells against their pump node, VBB and the deep n-well;
#   precharge n-wells against their pump node and the substrate; the
#   boosted gate and wg nodes against the n-well at vss of their clamp
#   pairs.
#   pump is the pump core's instance path, wells the prefix of the well
#   nets, which are ports of the core.
proc pump_junctions {pump wells} {
    set pairs {}
    foreach half {a b} {
        lappend pairs [list v(${wells}pwell_$half) v($pump.pump_$half)]
        lappend pairs [list v(${wells}pwell_$half) v(vbb)]
        lappend pairs [list v(${wells}pwell_$half) v(vdd)]
        lappend pairs [list v($pump.pump_$half) v(${wells}nwell_$half)]
        lappend pairs [list 0 v(${wells}nwell_$half)]
        lappend pairs [list v($pump.gate_$half) 0]
        lappend pairs [list v($pump.wg_$half) 0]
    }
    return $pairs
}

# One microsecond after the first burst starts
#   A bench that starts from an operating point holds the gate-node MIMs at
#   0 V, where operation holds them at vdd, so the first burst kicks the
#   gate nodes a full vdd above vss. The junction window opens once that
#   burst has set the clamps.
proc first_burst_done {times det threshold} {
    set edges [cycles::crossings $times $det $threshold rise]
    if {[llength $edges] == 0} {
        error "det never rises, so the pump never runs"
    }
    return [expr {[lindex $edges 0] + 1e-6}]
}

# Worst junction from the first rising edge of the bench clock
#   For benches that start from an .ic of a stopped or idle state. The pair
#   and time of the worst sample are printed beside the figure.
proc junctions_from_first_edge {record pump wells} {
    set times [wave::column $record time]
    set half  [expr {[lindex [wave::column $record v(vdd)] end] / 2.0}]
    set edge  [cycles::first_after $times [wave::column $record v(clk)] $half rise 0]
    set worst [junction::worst $record [pump_junctions $pump $wells] $edge [lindex $times end]]
    lassign [dict get $worst at] anode cathode time
    puts "worst junction: $anode over $cathode at [format %.2f [expr {1e6 * $time}]] us"
    return [dict get $worst mv]
}

# Junction figure from the first clock edge, and VBB at the end
proc first_edge_figures {name pump wells} {
    set record [load_record $name]
    figure junction_forward_mv %.0f {
        junctions_from_first_edge $record $pump $wells
    }
    figure vbb_end_v %.4f {
        lindex [wave::column $record v(vbb)] end
    }
}

# ---------------------------------------------------------------------------
# Bias settling
# ---------------------------------------------------------------------------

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

# ---------------------------------------------------------------------------
# Pump into a held well
# ---------------------------------------------------------------------------

# Average current into VBB over whole periods after 1 us of start-up, and
# the worst junction forward bias over the same span; returns the record
proc held_well_figures {name} {
    set record [load_record $name]
    set times  [wave::column $record time]
    figure iout_ua %.2f {
        set current [wave::column $record i(vwell)]
        expr {-1e6 * [cycles::mean $times $current 1e-6 3e-6]}
    }
    figure junction_forward_mv %.0f {
        dict get [junction::worst $record [pump_junctions xpump ""] 1e-6 [lindex $times end]] mv
    }
    return $record
}
