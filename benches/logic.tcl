# ---------------------------------------------------------------------------
# logic.tcl -- Icarus runs of the control logic benches
# ---------------------------------------------------------------------------
# tclsh benches/logic.tcl logic|reset

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "logic.tcl: $message"
    exit 1
}

# Run a tool into a log; a tool that fails to start or exits non-zero ends the run
proc run_tool {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            set channel [open $log]
            puts stderr [read $channel]
            close $channel
        }
        fail "[file tail [lindex $args 0]] failed: $message"
    }
}

# ---------------------------------------------------------------------------
# Bench and sources
# ---------------------------------------------------------------------------

set figures {logic failures reset unknown_outputs}
if {$argc != 1 || ![dict exists $figures [lindex $argv 0]]} {
    fail "usage: tclsh benches/logic.tcl logic|reset"
}
set bench  [lindex $argv 0]
set figure [dict get $figures $bench]

if {![info exists ::env(SIGNOFF_DIR)]} {
    fail "SIGNOFF_DIR is not set"
}
set run $::env(SIGNOFF_DIR)
file mkdir $run

set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set sources [list [file join $root benches ${bench}_tb.sv] [file join $root rtl ctrl.sv]]
set options {}
if {$bench eq "logic"} {
    lappend sources [file join $root model tonwell_vbb.sv]
    lappend options -I[file join $root model]
}

# The kit's cell models, functional with unit delays
lappend sources [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]
lappend options -DFUNCTIONAL -DUNIT_DELAY=#1

foreach source $sources {
    if {![file readable $source]} {
        fail "missing source $source"
    }
}

# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

set image [file join $run $bench.vvp]
set log   [file join $run $bench.log]
run_tool [file join $run ${bench}_compile.log] \
    iverilog -g2012 {*}$options -o $image {*}$sources
run_tool $log vvp -n $image

set channel [open $log]
set lines [split [read $channel] "\n"]
close $channel

set found {}
foreach line $lines {
    if {[regexp "^$figure = (\\d+)\$" $line -> value]} {
        lappend found $value
    } elseif {[string match "*timescale*" $line] || [string trim $line] eq ""} {
        continue
    } else {
        puts $line
    }
}
if {[llength $found] != 1} {
    fail "the $bench bench printed [llength $found] lines of $figure, expected one"
}
puts "$figure = [lindex $found 0]"
