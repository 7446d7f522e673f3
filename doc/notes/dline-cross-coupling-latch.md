# dline_pair: cross coupling on the main starving pair stalls the line

In the first stage the two cross-coupling inverters drew from the same starving pair as the rail inverters. With the
starving ratio cut to 3x (N) and 4x (P) of the replica, the fast line no longer reached t8 at vctrl = 0.8 V and
below, and t8 stayed flat (under 1 mV of swing) at vctrl = 0 V (dline_sweep, tt). The cross-coupling PMOS sees its
full gate drive while the rail PMOS sees a slowly falling input, so on a shared virtual supply the coupling takes the
starved current first and holds the old state.

The coupling now has its own starving pair at a quarter of the main pair, so the ratio between the rail and the
coupling currents no longer depends on how hard the line is starved. The starving ratio went back up to 6x (N) and
5x (P) in the same step, so the run does not separate the two changes. With both, the line propagates again from
0.78 V upward, but t8 still fails to reach full swing at vctrl = 0 V with 800 MHz at 45 % duty (338 mV on the fast
line, about 1 mV on the slow line, dline_sweep, tt).

In the second pass the coupling keeps its own starving pair at a sixteenth of the main pair, with minimum coupling
inverters. A quarter made a short clock phase die slightly sooner at vctrl = 0 V, so the rails are now aligned by
identical entry paths instead.

The second revision keeps a weak coupling on its own starving pair, now of minimum standard devices with a starving
pair of a tenth (P) and a fourteenth (N) of the rail pair. Twice that coupling lost short phases sooner
(dline-duty-pulse-loss), and no coupling at all let the rails drift apart.
