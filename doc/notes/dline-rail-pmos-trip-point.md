# dline_pair: standard PMOS on 1.5 V skews rise against fall

With standard sky130_fd_pr__pfet_01v8 devices (l = 0.15 um) in the rail inverters, a stage rose 35 to 45 % slower
than it fell over the whole vctrl range (rise 150 ps, fall 106 ps at vctrl = 1.25 V, dline_probe, tt). The standard
PMOS threshold is near 0.95 V, so on a 1.5 V rail it only starts to conduct once the input has fallen below about
0.55 V, well past the 0.75 V crossing, while the NMOS turns on near 0.5 V on the rising input. Widening the PMOS
did not move this point.

The rail inverters now use sky130_fd_pr__pfet_01v8_lvt at its minimum length of 0.35 um. Its threshold sits about
as far below vreg as the NMOS threshold sits above ground, so the trip point is near the middle of the swing. The
mismatch dropped to 1 to 5 % at tt between 0.8 and 1.25 V (dline_probe and dline_sweep). The longer PMOS adds gate
load, which is part of the unstarved floor that remains.

The second revision went back to the standard PMOS at l = 0.15 um for its lower gate load (dline-unstarved-floor).
Its late turn-on is now balanced by the starving currents, which have their own control branches and are set for
equal rise and fall at tt. The threshold gap between the standard PMOS and the NMOS moves with temperature, so the
balance holds at tt only (dline-rise-fall).
