# dline_pair: the line carries every edge only up to about 1.3T at 45 and 55 % duty

The line must carry every edge of a 45 % and a 55 % duty reference for a delay D up to 1.4T, where T is the period
it runs at. A starved inverter has sloped edges, so a phase that is short against two stage delays ends before the
node has swung fully, the next edge starts early, and the phase shrinks further at each stage. In the line this
shows as a duty drift away from 50 % that grows along the line (at tt and D = 1.18T, a 45 % rail node read 47.2 %
after stage 0 and 39.9 % after stage 8), and as a delay that depends on the input duty.

The `lines` bench ramps vctrl down at a fixed period until an edge is lost and prints the largest D/T that got
through (`*_edge_limit_45`, `*_edge_limit_55`). We recorded these attempts (tt, fast line, 800 MHz, limits at
45 / 55 % duty):

| attempt | limit |
|---|---|
| first revision line, shared starving pair per stage | lost from vctrl 0.8 V (about 1.2T) |
| separate starving pair per rail inverter, P starving devices 12 um | 1.27 / 1.06 |
| as above with 16 um P starving devices | 1.24 / 1.06 |
| cross coupling twice as strong | 1.33 / lost at the first point |
| starving devices four times wider, replicas too (reservoir on the virtual rails) | 1.08, not reached / about 0.9 |
| starved inverter plus restoring inverter on each rail | unstarved stage 110 ps at tt, range lost, not pursued |
| input buffer and entry trimmed for duty (dline-input-duty) | 1.25 / 1.25 |
| P and N currents set apart by their own control branches, final sizes | 1.12 to 1.38 over the corners |

The limit now lies between 1.12T and 1.38T over both lines, both duties and the three corners (`lines`),
short of the 1.4T goal. It is lowest on the fast line at 800 MHz at ff, where the line locks near V_lo. Beyond it the edge monitor sees missing edges. Carrying 1.4T needs edges that complete their swing in well
under two stage delays, which a current-starved inverter on 1.5 V does not give at the delay per stage the range
needs. This is open.
