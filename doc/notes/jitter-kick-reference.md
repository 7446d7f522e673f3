# jitter: the line's creep read as a kick shift

The `jitter` bench reads the impulse sensitivity of a node as the shift of one CLK8 (or obs8) edge after a charge
kick, against the edges of the cycles either side, which carry no kick. The first version took the mean of the two
neighbours and began kicking after five reference cycles. On the extracted pair at tt (scratch
development runs, not kept) two things were wrong with it.

## Causes

- The fast line creeps for about 15 cycles after it starts to switch, by about 18 ps in the first period and still
  3 ps a period at cycle 5. The mean of two neighbours removes a linear drift only, so the curvature of the creep
  read as a shift of up to 1.4 ps, a quarter of a 3 fC kick on a stage output.
- The kick phases spanned one stage delay before the node's mid-swing crossing. A starved node resting at its rail
  is held by a current-limited path, so a kick there is not removed at once: rail a of stage 4 still moved CLK8 by
  1.4 ps/fC at one stage delay before its crossing, 70 % of its peak, and the buffer mid nodes were at their peak
  at the last phase. The integrals of g assume that g falls to zero one spacing beyond the outer kicks, so they
  came out short.
- The bench aimed each kick at the node's crossing that came last within half a period before the tap it feeds
  turned. At ss_125C_1v71 the tap's buffer trips early on the slow starved edge, so CLK5 rose 696 ps after the
  crossing of b4 that drives it and only 111 ps after the crossing of the other wave, and both rails were aimed at
  rising crossings (signoff sim at ss, a scratch run, not kept).

## Fix

- The reference is the cubic through the unkicked edges one and three periods away (weights -1, 9, 9, -1 over
  16), which drops a drift up to the third power. Kicking starts after seven cycles.
- The line nodes are kicked from 1.8 stage delays before their crossing to 1.1 (rail a) and 1.25 (rail b) after
  it, and the buffer mid nodes to 45 ps after theirs. The bench prints `isf_<node>_end_pct`, the larger outer
  sensitivity over the peak, so a window that is still too narrow shows.
- The wave is found by counting: the search run starts from rest with the reference low, so the k-th
  transition of every node belongs to the k-th reference edge, and the node's transition in the wave that makes
  the read clock rise is kicked. A node whose crossings do not alternate fails the bench.
- The floor is printed as `kick_floor_ps`: the same reading on the unkicked edges between the kicks, against the
  unkicked edges two periods either side, which includes what a kick leaves on the next edge.

Tests: `tests/test_jitter.py` (a known shift of either sign on edges with a quadratic creep).
