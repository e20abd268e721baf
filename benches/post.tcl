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
#   clamp pair's p+ against its n-well at vss.
proc pump_junctions {pump} {
    set pairs {}
    foreach half {a b} {
        lappend pairs [list v($pump.pwell_$half) v($pump.pump_$half)]
        lappend pairs [list v($pump.pwell_$half) v(vbb)]
        lappend pairs [list v($pump.pwell_$half) v(vdd)]
        lappend pairs [list v($pump.pump_$half) v($pump.nwell_$half)]
        lappend pairs [list 0 v($pump.nwell_$half)]
        lappend pairs [list v($pump.gate_$half) 0]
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
