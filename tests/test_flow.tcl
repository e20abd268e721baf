# ---------------------------------------------------------------------------
# test_flow.tcl -- flow report reader known answers
# ---------------------------------------------------------------------------

# Routing: DRC and the last antenna count added
check flow_violations {flow::violations [case flow_route.json]} 5 0
check_error flow_no_antenna {flow::violations [case flow_route_no_antenna.json]} "*antenna*missing*"
check_error flow_route_garbled {flow::violations [case flow_route_garbled.json]} "*drc_errors is*ERR*"
check_error flow_route_missing {flow::violations [case flow_route_absent.json]} "*cannot read*"

# Slack: worst corner for each check, in either order
check flow_setup {lindex [flow::worst_slack [case flow_slack.rpt] {slow fast}] 0} 77.7083 1e-9
check flow_hold {lindex [flow::worst_slack [case flow_slack.rpt] {slow fast}] 1} 0.0949 1e-9
check flow_setup_swapped {lindex [flow::worst_slack [case flow_slack_swapped.rpt] {slow fast}] 0} 77.7083 1e-9
check flow_hold_swapped {lindex [flow::worst_slack [case flow_slack_swapped.rpt] {slow fast}] 1} 0.0949 1e-9
check flow_setup_negative {lindex [flow::worst_slack [case flow_slack_negative.rpt] {slow fast}] 0} -1.25 1e-9
check flow_hold_negative {lindex [flow::worst_slack [case flow_slack_negative.rpt] {slow fast}] 1} -0.04 1e-9

# Slack reports that must fail
check_error flow_one_corner {flow::worst_slack [case flow_slack_one_corner.rpt] {slow fast}} "*fast missing*"
check_error flow_extra_corner {flow::worst_slack [case flow_slack.rpt] {slow}} "*expected slow*"
check_error flow_infinite {flow::worst_slack [case flow_slack_infinite.rpt] {slow fast}} "*INF*fast*"
check_error flow_slack_garbled {flow::worst_slack [case flow_slack_garbled.rpt] {slow fast}} "*unreadable*STA-1234*"
check_error flow_slack_missing {flow::worst_slack [case flow_slack_absent.rpt] {slow fast}} "*cannot read*"
