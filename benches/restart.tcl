# ---------------------------------------------------------------------------
# restart.tcl -- junction bias at a restart
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

first_edge_figures restart.txt xpump ""
