# ---------------------------------------------------------------------------
# summary.tcl -- figure table of the crossed-corner runs
# ---------------------------------------------------------------------------

namespace eval crossed {
    variable expected {
        detector {switch_ohm divider_ua level_0v5_v level_1v0_v delay_ns}
        bias     {bias_settle_us bias_final_ua}
        clkgen   {burst_half_cycles restart_ns gap_min_ns edge_max_ns}
        capacity {iout_ua junction_forward_mv}
    }
}

# ---------------------------------------------------------------------------
# Log reading
# ---------------------------------------------------------------------------

proc crossed::number {value what} {
    if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Figures as {name {values}} in print order
#   echo and puts print one space each side of '='. ngspice's own measure
#   lines pad the name to a column, so they are left out here. A measure
#   that ngspice could not take reads 'failed' and is kept as such.
proc crossed::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trimright $line] -> name value]} {
            if {$value ne "failed"} {
                set value [number $value $name]
            }
            dict lappend found $name $value
        }
    }
    return $found
}

# Static trips, hysteresis and delays of the detector bench, per range
#   Each range prints its two static_* measures, then its level, then one
#   line of delays, so each belongs to the level line nearest it.
proc crossed::detector {text} {
    set found [dict create]
    set trip [dict create]
    set range ""
    foreach line [split $text \n] {
        if {[regexp {^static_(fall|rise)\s+=\s+(\S+)} $line -> edge value]} {
            if {$value eq "failed"} {
                dict unset trip $edge
            } else {
                dict set trip $edge [number $value static_$edge]
            }
        } elseif {[regexp {^level_(\w+)_v = } $line -> range]} {
            if {[dict exists $trip fall] && [dict exists $trip rise]} {
                set fall [dict get $trip fall]
                set rise [dict get $trip rise]
                dict set found trip_fall_${range}_v [format %.4f $fall]
                dict set found trip_rise_${range}_v [format %.4f $rise]
                dict set found hysteresis_${range}_mv [format %.2f [expr {1000 * ($rise - $fall)}]]
            }
            set trip [dict create]
        } elseif {[regexp {^select \d+: delays (\S+) fall, (\S+) rise} $line -> down up]} {
            if {$range eq ""} {
                error "delays printed ahead of any level"
            }
            dict set found delay_fall_${range}_ns [format %.2f [number $down delay_fall]]
            dict set found delay_rise_${range}_ns [format %.2f [number $up delay_rise]]
        }
    }
    return $found
}

# ---------------------------------------------------------------------------
# One run
# ---------------------------------------------------------------------------
# A run is CORNER/BENCH.status, written before and after the run, and
# CORNER/BENCH.log, the output of signoff with the deck and post logs.

proc crossed::run {folder corner bench} {
    variable expected
    set base [file join $folder $corner $bench]
    set result [dict create state ran exit "" commit "" changed "" \
                    figures {} notes {} log $base.log]

    if {![file exists $base.status]} {
        dict set result state "not run"
        return $result
    }
    set channel [open $base.status r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        set key [lindex [split $line] 0]
        set value [string trim [string range $line [string length $key] end]]
        switch -- $key {
            commit  {dict set result commit $value}
            changed {dict set result changed $value}
            exit    {
                if {![string is integer -strict $value]} {
                    error "$base.status: exit status '$value' is not a number"
                }
                dict set result exit $value
            }
            default {error "$base.status: unknown line '$line'"}
        }
    }
    if {[dict get $result exit] eq ""} {
        dict set result state unfinished
        return $result
    }
    if {![file exists $base.log]} {
        dict set result state "no log"
        return $result
    }
    if {[dict get $result exit] != 0} {
        dict set result state failed
    }

    set channel [open $base.log r]
    set text [read $channel]
    close $channel
    set found [figures $text]
    if {$bench eq "detector"} {
        set found [dict merge $found [detector $text]]
    }
    set notes {}
    foreach line [split $text \n] {
        if {[string match "note: *" $line]} {
            lappend notes [string range $line 6 end]
        }
    }
    if {[dict exists $expected $bench]} {
        foreach name [dict get $expected $bench] {
            if {![dict exists $found $name]} {
                lappend notes "$name was not printed"
            }
        }
    }
    dict set result figures $found
    dict set result notes $notes
    return $result
}

# A run that did not end with exit status 0
proc crossed::broken {result} {
    expr {[dict get $result state] ne "ran"}
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

proc crossed::table {folder corners benches} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set format "%-18s %-10s %-22s %s"
    set lines [list [format $format corner bench figure value]]
    set broken 0
    set sources [dict create]
    foreach bench $benches {
        foreach corner $corners {
            if {[catch {run $folder $corner $bench} result]} {
                incr broken
                lappend lines [format $format $corner $bench "(run)" "unreadable: $result"]
                continue
            }
            set state [dict get $result state]
            if {[broken $result]} {
                incr broken
                set why $state
                if {$state eq "failed"} {
                    set why "failed, exit [dict get $result exit]"
                }
                if {[file exists [dict get $result log]]} {
                    append why "; see [dict get $result log]"
                }
                lappend lines [format $format $corner $bench "(run)" $why]
            }
            dict for {name values} [dict get $result figures] {
                lappend lines [format $format $corner $bench $name [join $values ", "]]
            }
            foreach note [dict get $result notes] {
                lappend lines [format $format $corner $bench "(note)" $note]
            }
            if {$state ne "not run"} {
                set source [dict get $result commit]
                if {[dict get $result changed] ne ""} {
                    append source ", with uncommitted changes to [dict get $result changed]"
                }
                dict lappend sources $source $bench
            }
        }
    }
    lappend lines ""
    dict for {source runs} $sources {
        set counts [dict create]
        foreach bench $runs {
            dict incr counts $bench
        }
        set parts {}
        dict for {bench count} $counts {
            lappend parts "$bench at $count [expr {$count == 1 ? "corner" : "corners"}]"
        }
        lappend lines "tree $source: [join $parts {, }]"
    }
    set total [expr {[llength $corners] * [llength $benches]}]
    lappend lines "$broken of $total runs failed, did not finish or could not be read"
    return [list [join $lines \n] $broken]
}

proc crossed::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh summary.tcl FOLDER CORNERS BENCHES"
        exit 2
    }
    lassign $arguments folder corners benches
    if {[catch {table $folder $corners $benches} answer]} {
        puts stderr "summary: $answer"
        exit 1
    }
    lassign $answer text broken
    puts $text
    exit [expr {$broken > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    crossed::main $::argv
}
