# ============================================================================
# tie_padding.tcl  keep a free site beside every tie cell
# ============================================================================

# A conb_1 placed against some cells breaks npc.2, so every legalisation
# keeps one site clear on either side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
