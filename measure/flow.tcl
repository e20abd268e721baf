# ---------------------------------------------------------------------------
# flow.tcl -- routing violations and slack from flow reports
# ---------------------------------------------------------------------------

namespace eval flow {}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "cannot read report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# DRC violations after detailed routing plus antenna violations
#   From the detailed-route stage's metrics; both counts must be present.
#   The stage checks antennas again after any repair, and its metrics then
#   hold the key twice, so the last value counts.
proc flow::violations {path} {
    set text [flow::read_text $path]
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        set pattern "\"$key\"\\s*:\\s*(\[^,\}\\s\]+)"
        set found [regexp -all -inline $pattern $text]
        if {![llength $found]} {
            error "$key is missing from $path"
        }
        set value [lindex $found end]
        if {![string is integer -strict $value] || $value < 0} {
            error "$key is '$value' in $path"
        }
        incr total $value
    }
    return $total
}

# Worst setup and hold slack over the corners, in ns
#   Lines read "corner NAME setup_ns VALUE hold_ns VALUE"; every corner
#   named must appear exactly once.
proc flow::worst_slack {path corners} {
    set text [flow::read_text $path]
    set seen {}
    set setup Inf
    set hold  Inf
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^corner\s+(\S+)\s+setup_ns\s+(\S+)\s+hold_ns\s+(\S+)\s*$} $line \
                  -> corner corner_setup corner_hold]} {
            error "unreadable line in $path: $line"
        }
        foreach value [list $corner_setup $corner_hold] {
            if {![string is double -strict $value] || abs($value) >= 1e6} {
                error "slack '$value' of corner $corner in $path"
            }
        }
        if {[dict exists $seen $corner]} {
            error "corner $corner twice in $path"
        }
        dict set seen $corner 1
        set setup [expr {min($setup, $corner_setup)}]
        set hold  [expr {min($hold, $corner_hold)}]
    }
    foreach corner $corners {
        if {![dict exists $seen $corner]} {
            error "corner $corner missing from $path"
        }
    }
    if {[dict size $seen] != [llength $corners]} {
        error "corners [dict keys $seen] in $path, expected $corners"
    }
    return [list $setup $hold]
}
