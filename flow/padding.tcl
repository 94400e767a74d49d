# padding.tcl: sourced before each legalisation of the flow (PRE_*_TCL in flow/config.mk).
# sky130hd: a conb_1 tie cell abutting some cells breaks the deck's npc.2 rule; one site of padding
# on each side keeps its neighbours off.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
