# ---------------------------------------------------------------------------
# lowsupply.tcl -- mean level at a reduced supply
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record lowsupply.txt]
set times  [wave::column $record time]
set half   [expr {[lindex [wave::column $record v(vdd)] end] / 2.0}]

# Whole cycles after 3 us
figure level_v %.4f {
    set vbb [wave::column $record v(vbb)]
    set det [wave::column $record v(xtop.det)]
    dict get [cycles::whole_mean $times $vbb $det $half 3e-6 [lindex $times end]] mean
}
