# ---------------------------------------------------------------------------
# restartwhole.tcl -- junction bias at a whole-circuit restart
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

set record [load_record restartwhole.txt]

figure junction_forward_mv %.0f {
    junctions_from_first_edge $record xtop.xpump xtop.
}
figure vbb_end_v %.4f {
    lindex [wave::column $record v(vbb)] end
}
