# dline_pair: high unstarved delay limits the tuning range

On 1.5 V the standard PMOS has little overdrive, and each rail inverter sat under a starving device of l = 0.5 um.
With the starving pair at 6x (N) and 5x (P) of the replica, the fast line still took 1063 ps at vctrl = 3 V
(dline_probe, tt), against 1110 ps at 1.25 V. Most of the delay at V_hi was therefore not starved, and the line
tuned only 1.33x between 0.8 and 1.25 V, with a starved share of 0.16 at 1.25 V and a K_DL ratio of 8.8
(dline_sweep, tt). Wider starving devices alone lowered this floor, but then the same minimum current starved too
little at 0.8 V.

In the second pass the starving devices are shorter (0.25 um N, 0.35 um low-threshold P, the shortest the device
allows) and wider (8 um and 16 um), with the replicas at the same lengths. The rail nodes carry less: minimum tap
multiplexers, minimum cross coupling and 2 fF of wire. The rail inverters are 2.2 um (N) and 5 um
(low-threshold P), wide enough that the starving pair sets the delay. The fast line now takes 846 ps at
vctrl = 3 V and 972 ps at 1.25 V (dline_probe and dline_sweep, tt), and tunes 1.49x with a K_DL ratio of 2.5.

The floor is still about 100 ps a stage, above the 55 to 80 ps we aimed for. Most of it is the gate load of the
0.35 um low-threshold PMOS, which the rail inverters need to keep rise and fall matched on 1.5 V. The 1.6x tuning
target is therefore not met at any corner (1.23x at ss), and it cannot be bought with a steeper current law
without breaking the K_DL ratio of 3. This is open.

In the second revision the floor came down by three changes. The rail inverters use the standard PMOS at its
minimum length (5 um, l = 0.15 um), whose gate carries less than half the charge of the low-threshold device at
l = 0.35 um for the same drive. The taps load each rail node with two small gates instead of a pass gate into the
tap and buffer load (dline-tap-spacing). The weak cross coupling uses minimum standard devices. With every starving
device fully on, the fast line now takes 560 ps at tt, 643 ps at ss and 462 ps at ff (`lines`, `fast_d_floor_ps`),
and the starved share at V_hi is about 0.5 at every corner.
