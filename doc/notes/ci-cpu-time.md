# CI: CPU of the benches against the 180-minute budget

A clean clone's `.ci/run` on 8 cores took 38 min and 13 333 s of CPU (user and system, `/usr/bin/time`), against a
budget of 180 minutes of CPU, so that a 2-core machine finishes within 120 minutes (an earlier CI run). The benches'
own counts, printed by `.ci/run`, three corners each:

| bench | CPU |
|---|---|
| loop | 4084 s |
| agreement | 2346 s |
| model | 1841 s |
| lines | 1713 s |
| ripple | 860 s |
| fault cpump-loop-capacitor-length (model at three corners) | 1648 s |
| fault ldo-decoupling-width (ripple at three corners) | 724 s |
| logic, reset and the two logic faults | 38 s |

Runs on a shared machine are slower: the loop took 958 to 1256 s a corner alone against 1149 to 1652 s in CI with
sixteen ngspice processes on eight cores, and an unchanged block deck took 31 s in one run and 48 s in the next while
other work was running. The comparisons below therefore run the old and the new bench side by side, pinned to the same
two cores, so that both see the same load.

## What was cut

Every change keeps the runs, cycles, cases, steps and limits of the benches. Two were made:

- KLU now solves the loop bench's pilots and closed loops, every deck of the lines bench, and the PFD, sampler,
  control-node and pump blocks of the model fit. The other block decks, the ripple bench and the transistor run of the
  agreement bench used it already. On every deck compared, KLU takes the same time points and the same Newton
  iterations as the default solver, and the waveforms agree within 1e-7 V. KLU's operating point is slower on the
  full core (52 s against 43 s for a closed loop at tt), but its transient is about a fifth faster.
- The agreement bench measures the PFD at code 1 alone, the code its comparison holds, and no longer runs the 44
  co-simulated model runs or builds the logic, which belong to the model bench and which no agreement row reads. The
  code-1 parameters come out exactly as in the model bench's fit, and so do all the others that are not the PFD's. The
  other codes in its parameter file carry code 1's law, which the held run never reads, because its code is fixed and
  the pump is off until aflc_en rises. The bench prints pfd_current_1_ua and pfd_offset_1_ps in place of the figures
  of codes 0 and 7.

Side by side at tt, old and new tree on the same two cores (scratch runs <bench>_pb and <bench>_pa, not kept):

| bench | before | after | change | figures |
|---|---|---|---|---|
| loop | 1041 s | 754 s | -28 % | all 38 identical |
| agreement | 674 s | 524 s | -22 % | every common figure identical, step_error_pct 15.76 % |
| model | 479 s | 456 s | -5 % | all 111 identical, two added (code 1) |
| lines | 397 s | 331 s | -17 % | 5 of 68 move in the last digit (slow K_DL at V_lo 1884 to 1881 ps/V) |

Scaled by these ratios, the CI counts above come to about 11 150 s (186 minutes) at CI's load, from 13 253 s. The
ripple bench and its fault are unchanged. With CI's load the total is still over the budget. The earlier estimate of
how much the count falls on a lightly loaded 2-core machine (about 0.82 times) would bring it to about 150 minutes,
before the pair and spacing benches are added.

## Tried and not taken

- Source stepping for the operating point (`gminsteps=0`) is 2 to 4 times faster on the full core at tt and ss and
  finds the same point within 0.2 mV. At ff the slow line's closed loop fails source stepping, and the transient
  operating point that follows leaves edge_div and a comparator latch in other states.
- Device bypass (`bypass=1`) is 41 % faster on the closed loop, but its operating point leaves the regulator off
  (vreg 0.19 V) and the line never switches.
- A reference made by a B source with the same trapezoid has no breakpoints, and the loop's transient takes 18 % less
  time, but the phase errors move by up to 2.6 ps.
- The loop's pilots at 25 steps a cycle save only 12 %, because the step control then rejects a sixth of the steps.
- The ripple bench's judged run at 50 steps a cycle instead of 80 saves 10 % of the bench, and the peak-to-peak
  delay of each line moves by 5 to 7 % (fast 1.73 to 1.61 ps, slow 1.62 to 1.70 ps).

## Still open

The model fault now runs about 1570 s, the largest item after the loop and the agreement bench, because a fault
reruns the whole model bench at every corner to reach pole_slowest. A fault aimed at a shorter bench is the next
step. The ripple step count above is the other candidate, if its figures may move by that much.

## On the drawn pair

Every bench that uses the line now simulates Magic's netlist of the drawn pair: 1360 transistor fingers and about
2700 capacitors, most of them coupling, against 648 devices in the schematic, and about 1.3 GB of memory for each
ngspice process. In the CI run of commit 0abeae7 the loop took 1298 s at tt and 1672 s at ff, and a spacing sample
170 to 320 s, twenty of them at tt. A netlist with each device's fingers merged ran the pair bench in
less than half the time, but it was 3 % fast at ss (layout-merged-fingers), so it is not used. The budget is open.
Sixteen such processes at once need about 20 GB; a machine with less memory must run `signoff` with fewer jobs.

The CI run of commit 4184216 (a clean clone with an empty HOME, alone on the machine) took 51 minutes
on 8 cores and counted 16 059 s: the loop 906 to 1356 s a corner, the agreement bench 666 to 877 s, the model 536 to
732 s, the lines 505 to 654 s, the ripple 425 to 505 s, the 20 spacing samples 2552 s together, and the faults 2787 s
(the model at three corners for the capacitor fault, the ripple at three corners for the regulator fault). No bench
was made cheaper in this run, and the budget stays open.

The release run of commit aef7aae (`signoff run --release` on a clean clone, 8 cores, with two block simulations
beside it) took 49 minutes and counted 14 639 s. It adds the jitter estimate (412 to 448 s a corner) and the logic's
flow (268 s), and the spacing samples came to 2086 s against 2552 s in the CI run of commit 4184216 with the same
figures. No bench was made cheaper, and the budget stays open.
