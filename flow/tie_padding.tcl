# The tie cell's nitride cut breaks npc.2 beside some neighbours, so it keeps one site clear on either side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
