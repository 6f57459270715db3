# ============================================================================
# pad_tie.tcl  Keeps a site free beside each tie cell
# ============================================================================
# The kit's conb_1 next to some cells breaks npc.2. The padding lives in the
# placer, not in the database, so the flow sources this file before every
# step that legalises the placement.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
