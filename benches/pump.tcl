# ---------------------------------------------------------------------------
# pump.tcl -- pump core capacity and junction bias
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] post.tcl]

held_well_figures pump.txt
