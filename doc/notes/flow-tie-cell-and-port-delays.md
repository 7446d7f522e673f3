# dll_ctrl flow: the tie cell's spacing and port delays before the clock tree

Two things the stock flow did not do for dll_ctrl, each with its fix in `flow/`.

## The tie cell beside its neighbours

The single tie cell (sky130_fd_sc_hd__conb_1) carries a nitride poly cut, and with some neighbours placed against it
the cut broke the kit's npc.2 spacing rule. The fix keeps one site clear on either side of every conb_1
(`set_placement_padding` in `flow/tie_padding.tcl`), applied before detailed placement, before CTS and before
global routing, so that no later step packs a cell back against it. There is one tie cell in the block, so the
padding costs two sites.

## Port delays counted from an ideal clock

The register port's input and output delays are set from the mean clock arrival (`at_mean_arrival` in
`flow/constraint.sdc`). The stock flow repairs timing inside CTS with the SDC as it was read before the tree
existed, and then the port delays do not count from the built tree. The flow therefore skips the repair inside
CTS (`SKIP_CTS_REPAIR_TIMING`), and `flow/post_cts.tcl` reads the SDC again with the tree built and a propagated
clock, repairs timing with 0.1 ns of hold margin and places the repaired cells.

With both fixes the routed block has 0 route violations, 0.261 ns of setup slack at the slow corner and 0.142 ns
of hold slack at the fast corner with a 5 % derate (release run of commit aef7aae, routed layout). The figures of
the runs before the fixes were kept in a run folder of the last session that was lost when its machine was shut
down, so they are not repeated here.
