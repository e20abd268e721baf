# ---------------------------------------------------------------------------
# flow.tcl -- routing and slack figures of the ctrl flow run
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure flow.tcl]

set reports [file join $root build flow reports sky130hd ctrl base]
set logs    [file join $root build flow logs sky130hd ctrl base]
set slack   [file join $reports ctrl_slack.rpt]
set route   [file join $logs 5_2_route.json]

# Reports older than their sources belong to another run
foreach report [list $slack $route] {
    if {![file exists $report]} {
        puts stderr "flow.tcl: missing report $report (make flow)"
        exit 1
    }
    foreach source [list rtl/ctrl.sv flow/ctrl.sdc flow/config.mk flow/pdn.tcl flow/padding.tcl flow/report.tcl] {
        if {[file mtime [file join $root $source]] > [file mtime $report]} {
            puts stderr "flow.tcl: $report is older than $source (make flow)"
            exit 1
        }
    }
}

if {[catch {
    set violations [flow::violations $route]
    lassign [flow::worst_slack $slack {slow fast}] setup hold
} message]} {
    puts stderr "flow.tcl: $message"
    exit 1
}

puts "violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
