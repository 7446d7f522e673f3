# dline_pair: one starving pair for both rails lets the rails drift apart

The first cut gave each stage one starving pair, shared by the rail a and rail b inverters, since one rail rises
while the other falls. With the tap load moved off the line (a gate on each rail node instead of a pass gate), the
rails no longer stayed in step. In the rising wave at tt and vctrl = 0.78 V, rail b fell behind rail a by 10 ps
after stage 0 and by 46 ps after stage 8, and the even stages ran about 15 ps faster than the odd ones (rail node
probe, scratch deck). Without the cross coupling the offset reached 146 ps.

The cause is the crowbar current of a switching inverter. The rail that switches first draws its crowbar current
from the shared virtual rails, which charges the virtual ground and drains the virtual supply of the rail that
switches second, so the late rail gets later. The feedback grows with the offset.

Each rail inverter now has its own starving NMOS and PMOS. With the same sizes the offset stays constant along the
line (36 to 47 ps, set by the entry) instead of growing, and each virtual rail recovers for a whole period between
uses instead of half of one. The cost is twice the starving gate area on pstarve and nstarve, which is part of the
control lag (line-control-lag).
