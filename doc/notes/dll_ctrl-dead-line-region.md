# dll_ctrl: a stopped line keeps a stale AFLC region

A warm start of the fast line at 800 MHz at ss from vctrl = 0 V switched to the slow line and then set range_fail
when the AFLC flops held window or under (logic bench, N1 cases, hand-written ss parameters). The line is dead at
0 V (D = 2.1T), so no tap edge clocks the AFLC or lock_sampler, and they keep whatever they held. With cmp_lo
asserted and no upper, the logic read this as the PFD pulling vctrl down and qualified cmp_lo 2 ticks later, long
before the edge monitor's 16-tick count could report the missing edges.

The logic now counts a comparator only while edge_clk toggles (a toggle within the last 4 ticks, which also holds
on a line passing every other edge). A stopped line is then left to the edge monitor, which resets vctrl to VMID.
All eight N1 cases lock on the fast line without a switch.
