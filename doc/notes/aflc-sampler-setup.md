# AFLC sampler setup for a falling CLK0

At ss_125C_1v71 `aflc_regions` read under instead of window at 55 % duty and D = 0.8T. There the falling CLK0
edge comes 62 ps before CLK6, and the CLK6 sampler still read it high. A sweep of the clock against the data
edges of one sampler showed that a falling d had to arrive 55 ps (tt), 65 ps (ss) and 45 ps (ff) before the
clock to be read low, while a rising d was caught up to about 7 ps after the clock. With the tighter points of
the present bench (a flop sampling 0.035T from a CLK0 edge, 44 ps) the first cut also missed at tt and ff.

The cause was the order of the two series pfets of the first stage. With the data pfet at vdd and the clock
pfet at node a, the inner node stays discharged while d is high, so a falling d has to charge both nodes
through the whole stack before the clock edge freezes a.

We moved the clock pfet to vdd and made it 3x, and kept the data pfet at 2x next to a, so the load on obs0 is
unchanged. The inner node now sits at vdd while the clock is low. The setup for a falling d is 10 ps at all
three corners, a rising d is still read high when it comes up to 5 ps after the clock, and the output glitches only for
data edges 5 to 25 ps before the clock. A d that falls while the clock is high shares the inner node's charge
with a, but this did not move q at any corner. The Q3 sampler in lock_sampler uses the same flop.

| corner | falling d setup, first cut | falling d setup, now |
|---|---|---|
| tt | 55 ps | 10 ps |
| ss_125C_1v71 | 65 ps | 10 ps |
| ff_n40C_1v89 | 45 ps | 10 ps |

`aflc_regions` now decodes all 23 points at the three corners, with no double decode and no glitch.
