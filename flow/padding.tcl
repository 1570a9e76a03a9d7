# Tie cells get a site of space on either side, because conb_1 against some
# neighbours breaks the npc.2 spacing rule. The flow legalises in several
# stages, so this is sourced before each of them.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
