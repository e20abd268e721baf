# ---------------------------------------------------------------------------
# run.tcl -- known-answer tests of the measurement scripts
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach script [lsort [glob [file join $root measure *.tcl]]] {
    source $script
}

set passed 0
set failed 0

# Value within tolerance
proc check {name script expected tolerance} {
    global passed failed
    if {[catch {uplevel 1 $script} value]} {
        puts "FAIL $name: error: $value"
        incr failed
        return
    }
    if {abs($value - $expected) <= $tolerance} {
        incr passed
    } else {
        puts "FAIL $name: got $value, expected $expected +- $tolerance"
        incr failed
    }
}

# Script must raise an error matching pattern
proc check_error {name script pattern} {
    global passed failed
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: no error, got $message"
        incr failed
    } elseif {![string match -nocase $pattern $message]} {
        puts "FAIL $name: error '$message' does not match '$pattern'"
        incr failed
    } else {
        incr passed
    }
}

# Case file path
proc case {name} {
    global root
    return [file join $root tests cases $name]
}

foreach test [lsort [glob [file join $here test_*.tcl]]] {
    source $test
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
