# ---------------------------------------------------------------------------
# wave.tcl -- ngspice wrdata records as named columns
# ---------------------------------------------------------------------------

namespace eval wave {}

# Read a record written with wr_singlescale and wr_vecnames set
proc wave::read {path} {
    if {![file readable $path]} {
        error "record $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set names [string tolower [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "record $path has no time column"
    }
    set width [llength $names]
    set record [dict create]
    foreach name $names {
        dict set record $name {}
    }

    set number 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "record $path line $number: [llength $line] fields, $width expected"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || ![regexp {^[-+0-9.eE]+$} $value]} {
                error "record $path line $number: '$value' is not a number"
            }
            dict lappend record $name $value
        }
        set time [lindex $line 0]
        if {$time < $last} {
            error "record $path line $number: time runs backwards"
        }
        set last $time
    }

    if {[llength [dict get $record time]] < 2} {
        error "record $path holds fewer than two samples"
    }
    return $record
}

# One column by name
proc wave::column {record name} {
    set name [string tolower $name]
    if {![dict exists $record $name]} {
        error "record has no column $name (has [dict keys $record])"
    }
    return [dict get $record $name]
}
