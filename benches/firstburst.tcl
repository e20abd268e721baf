# ---------------------------------------------------------------------------
# firstburst.tcl -- junction bias of the first burst
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record firstburst.txt]
set times  [wave::column $record time]

figure junction_forward_mv %.0f {
    junctions_from_first_edge $record xpump ""
}
figure vbb_end_v %.4f {
    lindex [wave::column $record v(vbb)] end
}
