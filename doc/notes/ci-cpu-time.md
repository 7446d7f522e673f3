# CI: 230 minutes of CPU against the 180-minute budget

A clean clone's `.ci/run` on 8 cores took 38 min 52 s and 13 824 s of CPU (user and system, `/usr/bin/time`), against
a budget of 180 minutes of CPU, so that a 2-core machine finishes within 120 minutes. The benches' own counts,
printed by `.ci/run`:

| bench | CPU, three corners |
|---|---|
| loop | 4401 s |
| agreement | 2445 s |
| model | 2037 s |
| lines | 1750 s |
| ripple | 861 s |
| fault cpump-loop-capacitor-length (model at three corners) | 1544 s |
| fault ldo-decoupling-width (ripple at three corners) | 656 s |
| logic, reset and the two logic faults | 41 s |

The same benches took less alone. The loop took 958, 917 and 1256 s with three or four other runs on the machine,
against 1393, 1266 and 1742 s in CI with sixteen ngspice processes on eight cores, so the CPU count of a run grows by
about 40 % under that load. A 2-core machine would see about 190 minutes, still over the budget.

Three things make up most of it, and each is set by a rule of the benches rather than by a slack setting: the loop's
100 reference cycles on both lines (design review B5), the agreement bench fitting the model again from the block
simulations because benches share no results (about 400 s a corner), and the model fault running the whole model
bench at every corner. We tried the sparse solver on the loop deck: KLU took 110 s against 121 s for the first 25 ns
of the fast line at tt (/work/runs/lead2/klu), 9 %, too little to close the gap. This stays open; the next steps
are a cheaper block set for the agreement fit, which needs only the line, pump, PFD and lock benches, and a shorter
pilot for the loop.
