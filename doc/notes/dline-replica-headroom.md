# dline_pair: control device pushed into triode by the P replica

The first control block summed the control current and the minimum current straight into a diode-connected
sky130_fd_pr__pfet_01v8 (w=2.6 l=0.5) that set the P starving gate. On 1.5 V that diode needed a gate drive of
1.28 V at 19 uA (its threshold reads 0.97 V at this size), so pstarve sat at 0.2 V. The control device then had
0.2 V across it and worked in triode, giving only 2.4 uA at vctrl = 0.8 V and 10 uA at 1.25 V, and the line barely
tuned (dline_probe and dline_sweep, tt).

We now sum the two currents into a wide low-threshold diode (sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5). The sum node
sits near 0.8 V at vctrl = 1.25 V, so the control device stays saturated. A 1:1 copy of that diode feeds the N
replica (nstarve), and an N mirror from nstarve feeds a separate low-threshold P diode that sets pstarve. The P
diode may then take whatever gate drive it needs without touching the control device.

In the second revision the control current flows straight into the P replica, a standard PMOS of the same length as
the starving PMOS, so pstarve sits near 0.4 to 0.5 V and the control device keeps about 0.4 V of headroom. The N
replica has its own control branch (line-control-lag).
