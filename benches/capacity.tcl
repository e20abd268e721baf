# ---------------------------------------------------------------------------
# capacity.tcl -- average pump current and junction bias
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [held_well_figures capacity.txt]
set times  [wave::column $record time]

figure idd_ua %.2f {
    set current [wave::column $record i(vdd)]
    expr {-1e6 * [cycles::mean $times $current 1e-6 3e-6]}
}
