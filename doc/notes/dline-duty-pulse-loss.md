# dline_pair: a 45 % duty clock dies in the line at vctrl = 0 V

At vctrl = 0 V only the minimum current of two bias units starves the line, and a stage then takes about 200 ps on
the fast line. An 800 MHz reference at 45 % duty (562 ps high) loses 20 to 30 ps of its short phase in every stage,
because a rail node no longer completes its swing before the next edge arrives (peaks of 1.30 to 1.40 V instead of
1.5 V), and the pulse is gone after five to seven stages. This holds on both lines at tt and ss (dline_sweep prints
clock_reaches_t8 = 0), and the slow line, which is slower at every vctrl, is worse.

A stronger cross coupling does not help. With the coupling at a quarter of the main stage the short phase was
385 ps wide at the fifth rail node and gone one node later, against 412 ps and two nodes later at a sixteenth
(single-edge probe, fast line, tt), because the latch has to be overturned before a rail moves.

The current law cannot fix this alone. The line only tunes if the current at V_lo is well above the minimum
current, so the delay at 0 V always exceeds the delay at V_lo, and on the slow line that is above 1.7 ns (over
210 ps a stage). Passing the short phase at 0 V needs a stage whose output edges stay sharp while its delay is long,
for example a starved inverter followed by an unstarved restoring inverter on each rail, or separate starving pairs
for the rising and the falling rail so that a virtual rail recovers between edges. This is open.
