# ---------------------------------------------------------------------------
# opencircuit.tcl -- open-circuit level and deep-level junctions
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record opencircuit.txt]
set times  [wave::column $record time]
set vbb    [wave::column $record v(vbb)]
set clock  [wave::column $record v(clk)]
set supply [lindex [wave::column $record v(vdd)] end]
set half   [expr {$supply / 2.0}]

# Settled level over the last 2 us of whole clock cycles
figure level_v %.4f {
    dict get [cycles::settled_mean $times $vbb $clock $half 2e-6 2e-3] mean
}
figure level_fraction %.4f {
    expr {-[dict get [cycles::settled_mean $times $vbb $clock $half 2e-6 2e-3] mean] / $supply}
}

# Junctions from the first clock edge, over the whole run
figure junction_forward_mv %.0f {
    junctions_from_first_edge $record xpump ""
}
