# ---------------------------------------------------------------------------
# settle.tcl -- settling time into a band
# ---------------------------------------------------------------------------

namespace eval settle {}

# Time from start until y enters [low, high] for good
#   A record that ends outside the band is an error.
proc settle::time {times values low high start} {
    if {!($high > $low)} {
        error "empty band $low to $high"
    }
    if {[lindex $times end] <= $start} {
        error "record ends before its stimulus starts at $start"
    }
    set last [lindex $values end]
    if {!($last >= $low && $last <= $high)} {
        error "ends at $last, outside $low to $high"
    }

    # last sample outside, then its crossing into the band
    set entry $start
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        set out0 [expr {$y0 < $low || $y0 > $high}]
        set in1  [expr {$y1 >= $low && $y1 <= $high}]
        if {$out0 && $in1} {
            set edge [expr {$y0 < $low ? $low : $high}]
            set entry [expr {$t0 + ($edge - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        }
        set t0 $t1
        set y0 $y1
    }
    return [expr {max($entry, $start) - $start}]
}
