# dline_pair: NAND and NOR entry gates skew the two rails

The first entry fed rail a through a NAND with the enable and rail b through a NOR with the disable. The stacked
standard PMOS of the NOR rose 38 ps late and its single NMOS fell 39 ps early, so rail b carried a high time 76 ps
shorter than the low time of rail a. With the cross coupling cut to a sixteenth of the main stage, the rails did not
pull back into step. Taps alternated 103 ps and 172 ps apart at vctrl = 1.0 V, and at vctrl = 0 V the 45 % duty
clock died on rail b after seven stages while rail a kept it (dline_sweep and a single-edge probe, fast line, tt).
Widening the NOR PMOS only moved the error to the other edge.

Both rails now enter through identical pass gates (ref for rail a, refb for rail b) into identical inverters, with
one small hold device on each gate node for the idle line. The two entry outputs now cross within 2 ps of each
other. The taps still alternate 158 ps and 133 ps apart at 1.0 V (dline_sweep, fast line, tt) although the rise and
fall delays of a rail match within 0.1 %, so an offset of about 12 ps between the rails builds up in the stages and
the weak coupling does not remove it. With the coupling at a quarter a probe gave 159 ps against 148 ps, at the cost
of 8 % between rise and fall (dline_probe, tt). This is open.

In the second revision the offset between the rails no longer sets the tap spacing, because every tap interpolates
between a node of each rail (dline-tap-spacing). The entry inverters are now trimmed for the duty that the rails
carry after stage 0 (dline-input-duty).
