# ---------------------------------------------------------------------------
# report.tcl -- per-corner slack and the transistor netlist
# ---------------------------------------------------------------------------
# Sourced by the stock final report, after extraction, with the routed
# design and its parasitics loaded.

# Slack at each corner
set report [open $::env(REPORTS_DIR)/ctrl_slack.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold  [sta::worst_slack -corner $corner -min]
    puts $report [format "corner %-6s setup_ns %.4f hold_ns %.4f" $corner $setup $hold]
}
close $report

# Netlist with the kit's pin order
write_cdl -masters $::env(CTRL_CDL_FILE) $::env(RESULTS_DIR)/ctrl.cdl
