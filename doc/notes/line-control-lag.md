# dline_pair: attempts on the lag after a vctrl step

vctrl sets the current of a control branch that flows into the P replica, whose gate is pstarve. The N replica
sets nstarve from its own, smaller control branch. pstarve carries the gates of 22 starving PMOS devices and the
coupling pairs, so its pole, together with nstarve's, sets how fast the line delay follows vctrl. The delay must
settle within 10 % of a vctrl step in 1.25 ns (snetapclock architecture, section Line, and case W1 of the design
review). The `lines` bench prints this as `*_lag_ns`.

The present cell settles in 2.1 to 3.0 ns (schematic, `lines`, scratch runs b7_*, not kept):

| line | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| fast | 2.11 ns | 2.50 ns | 2.16 ns |
| slow | 2.58 ns | 3.04 ns | 2.35 ns |

## Attempts on record

Every scratch run steps vctrl by 50 mV at tt with vreg ideal at 1.5 V, on the fast line at 800 MHz except
d1_slow_lag_tt (slow line, 600 MHz). The scripts printed their figures to the terminal only, so we read the saved
waveforms (wave.txt) again with the bench's own settling measure. For the present cell this gives 2.11 ns
(g0_fast_lag_tt), as the bench does.

Scratch runs before the present cell, not kept:

| run | change | vctrl | settling | line current |
|---|---|---|---|---|
| c3_lag_tt | one starving pair per stage, P replica 2 um against 8 um starving PMOS | 1.00 V | 2.36 ns | not saved |
| g1_lag_tt | own pair for each rail inverter, P replica 1.2 um | 1.10 V | 6.60 ns | not saved |
| g2_lag_tt | control and replicas three times wider (P replica 3.6 um) | 1.10 V | 3.56 ns | not saved |
| f1_lag_tt | starving PMOS 8 um, P replica 3.2 um (0.4 of one starving device) | 1.10 V | 3.35 ns | not saved |
| lag0_lagc_tt | cell then in the tree, not kept (P replica 0.4, N replica copied from pstarve) | 1.17 V | 4.22 ns | 817 uA |
| lagA_lagc_tt | P replica 5 um (0.63), N replica still copied | 1.17 V | 3.15 ns | 866 uA |
| lagB_lagc_tt | N replica on its own control branch at a quarter of the P branch | 1.17 V | 2.94 ns | 851 uA |
| lagC_lagc_tt | as lagB with the N copy device 2.4 um | 1.17 V | 2.35 ns | 874 uA |
| lagD_lagc_tt | P replica 3.2 um, narrower control, N branch at a third | 1.17 V | 3.33 ns | 831 uA |
| lagE_lagc_tt | P replica 5 um, N branch at a third, copy 2.4 um (taken into the cell) | 1.17 V | 2.19 ns | 890 uA |

Later scratch runs on the present cell at the fast line's lock point, not kept:

| run | change | settling | line current |
|---|---|---|---|
| g0_lag_tt | present cell | 2.09 ns | 909 uA |
| a4_lag_tt | series switches removed from the replica, sum and copy paths, idle line starved off instead of fully on, P replica 2.6 um | 1.66 ns | 921 uA |
| a5_lag_tt | as a4 with the control devices at l = 1 um and half the width | 1.80 ns | 918 uA |
| d1_fast_lag_tt, d1_slow_lag_tt | a5's control on the fast line, a scaled copy on the slow line, slow starving devices 5.04 and 3.78 um | 1.69 ns fast, 1.97 ns slow | 918 uA, 701 uA |

c3.spice was written again by a later run of the same name, so the c3 row is read from the file as kept. The lag0
cell was overwritten after the run. Its current and the earlier lag note, since merged into this one, put it at the sizes of the
b3_tt netlist. The a4 and a5 candidates have no delay or range run. d1 moved the tuning at tt, with the fast line's
D at V_hi going from 1092 to 1181 ps, the slow line's from 1359 to 1738 ps, and the slow rail rise/fall to -14.9 %
(band_d1_fast_tt, band_d1_slow_tt). The control widths were then fitted again in DC runs (cal_fast_0 to cal_slow_2), and
no delay or lag run of the fitted cell exists.

## Why the lag stays long

The runs before the present cell show the cost. Going from 4.22 to 2.19 ns took 73 uA more line current, and the
bench saw a similar step from b3_tt to b4_tt (812 to 904 uA). The later runs took out the series switches and
shortened the control devices, and reached 1.66 to 1.80 ns for 9 to 12 uA more. d1, the only one of them with a
range run, moved the tuning.

One run bounds what any control can reach. With pstarve and nstarve stepped by ideal sources (a5f_lag_tt, pstarve
378 to 364 mV and nstarve 804 to 809 mV), the same measure reads 1.12 ns, since edges launched before the step
pass partly at the old delay. That leaves about 0.13 ns of the 1.25 ns for the control nodes. The lag is open.

## On the drawn pair

The starving buses carry 54 fF of wire each on the drawn pair and the stage is about 1.5 times wider, so the lag is
now 4.62 ns at tt and 5.35 ns at ss (scratch runs r5_lines_ext_tt and lines_head_ss, not kept). Doubling the P
replica together with the control devices gave 3.33 ns against 3.17 ns in one scratch run at tt, not kept either, so
the wider replica is not the cure; the lag stays open.
