# ---------------------------------------------------------------------------
# restartwhole.tcl -- junction bias at a whole-circuit restart
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

first_edge_figures restartwhole.txt xtop.xpump xtop.
