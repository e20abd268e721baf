# ---------------------------------------------------------------------------
# firstburst.tcl -- junction bias of the first burst
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

first_edge_figures firstburst.txt xpump ""
