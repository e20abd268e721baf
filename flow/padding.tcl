# ---------------------------------------------------------------------------
# padding.tcl -- site padding around tie cells before legalisation
# ---------------------------------------------------------------------------
# A conb_1 placed against some cells breaks the npc.2 spacing rule, so it
# gets one site on each side. The padding lives only in the session, and
# every stage that legalises sources this file first.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
