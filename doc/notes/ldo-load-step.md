# ldo: slow recovery from a fast load step

With a 0.3 to 1.2 mA load step in 10 ns, vreg falls by about 0.68 V and takes about 5 us to come back within 10 mV, and the return step overshoots by about 0.26 V (ldo_step, tt). The recovery has no ringing, so the loop is stable, but it is slew limited. The first stage has 2.5 uA a side and must recharge the 20 pF of the lag-lead network before the driver can follow, while the 200 pF on vreg holds the line for only about 200 ns at 0.9 mA.

Not fixed yet. A larger first-stage current or a smaller integrating capacitor with a lower input transconductance should shorten the slew, and the step edge the line can really produce should be agreed before the bench is tightened.
