# lines: the comparator thresholds need a transient ramp

The first `lines` bench found V_lo and V_hi with DC sweeps of vctrl up and down. Every point of the sweep needed
dynamic gmin stepping, the run took minutes for 2000 points, and a DC sweep cannot show the hysteresis, since each
point starts from the solution of the last one without the comparator's regenerative transient. The bench now ramps
vctrl at 20 mV/us up and down in a transient and takes the trip points where cmp_hi and cmp_lo cross vdd/2, which is
where the logic acts (`lines`, tt: cmp_hi trips at 1.264 V, cmp_lo at 0.778 V).
