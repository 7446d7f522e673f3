# Model runs paced by breakpoints

With the reference and clk_div as pulse sources, a run took 21 to 36 time points a cycle whatever the step limit,
about 1.5 s of CPU for 1 µs at 800 MHz, and the 48 runs of a corner would have taken over three minutes.

## Cause

Every corner of a pulse source is a breakpoint, and ngspice restarts from a small step after each one. Four
corners a cycle gave most of the points.

## Fix

The reference is a smooth level, 0.5 + 0.5 tanh(12 (cos(2 pi t/T - pi d) - cos(pi d))), with edges of about 40 ps
and no breakpoint, and clk_div is divided from it by a d_fdiv. A run at 800 MHz now takes about 4 points a cycle
and 0.4 s of CPU for 1 µs, with the same lock time to 1 ns and the same final vctrl.

The digital edges taken from the smooth level lag it by up to a time step, a quarter period. The first kick spread
its charge over the whole kicked cycle, whose length carried that lag, and gave 15 % too much charge on a
transistor comparison at tt. The kick's charge is now delivered during the low phase of CLK0, which always lies
inside the kicked cycle.
