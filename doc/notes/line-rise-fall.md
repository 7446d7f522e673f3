# dline_pair: attempts on the rise and fall mismatch of a stage

A rail inverter rises through its PMOS and the starving PMOS above it, and falls through its NMOS and the starving
NMOS below it. The two currents come from separate control branches, so their ratio is a design value, but the
thresholds of the standard PMOS and NMOS move apart with temperature, and a ratio that matches rise and fall at one
corner leaves a mismatch at the others. Rise and fall of a stage must match within 2 % (snetapclock architecture,
section Line). The `lines` bench reads the rail a inverter from stage 4 to stage 5 at V_hi and prints the size of the
mismatch (`*_rise_fall_pct`).

The present cell meets the goal at tt only (schematic, `lines`, scratch runs b7_*, not kept):

| line | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| fast | 1.1 % | 10.5 % | 6.8 % |
| slow | 1.6 % | 15.8 % | 6.8 % |

With sign, the fast line reads +2.0 % at tt, -9.7 % at ss and +7.6 % at ff at V_hi less 20 mV (scratch runs
band_g0_fast_tt, band_g0_fast_ss and band_g0_fast_ff, not kept), so ss and ff lie on opposite sides.

## Attempts on record

The scratch runs, which were not kept, print the signed mismatch of the same inverter on the fast line at
vctrl = 1.0 V with vreg ideal at 1.5 V (positive when the rise is slower). The bench runs of `lines`, not kept
either, print its size at V_hi. Later runs of the same name wrote several candidate files again (c2, c3,
c10, c11, f2 and f3), so the change column is read from the files as kept and agrees with the note dline-rise-fall.

| run | change | tt | ss | ff |
|---|---|---|---|---|
| c2_fast_* | standard rail inverters, one starving pair per stage | 14.8 % | -1.4 % | 23.4 % |
| c3_fast_* | low-threshold rail inverters (PMOS l = 0.35 um), one pair per stage | 6.1 % | -6.5 % | 16.8 % |
| c10_fast_* | low-threshold rails, own pair per rail inverter, N current from its own control branch | 18.3 % | 0.3 % | not run |
| c11_fast_* | standard rails, own pair per rail inverter, N replica copied from pstarve | 17.7 % | 3.2 % | 25.5 % |
| f2_cc_fast_* | N copy device 1.1 um instead of 1.6 um | 20.4 % | 3.0 % | 34.7 % |
| f3_cc_fast_* | N copy device 0.8 um, control 1.8 and 10 um | 11.7 % | -4.6 % | 26.5 % |
| b3_tt, then b4_tt | N replica on its own control branch at a third of the P branch, P replica 3.2 to 5 um (`lines`, fast and slow) | 9.0 and 9.7 %, then 0.6 and 2.4 % | | |

The bench runs that followed aimed at the range and moved the ss figure as well. With the fast control at 3.25 and
24 um, b5_ss_125C_1v71 read 9.5 and 13.1 % (fast and slow) and b5_ff_n40C_1v89 5.7 and 6.5 %. With the minimum share
from a device gated by vreg, b6_ss_125C_1v71 read 13.1 and 15.8 % and b6_ff_n40C_1v89 6.0 and 6.8 %. The tt runs of
b5 and b6 were stopped before they wrote a figure (b5_tt.out and b6_tt.out are empty). b7 is the present cell.

## Why the mismatch stays

The N to P current ratio moves every corner the same way, so it can centre one corner only. With standard devices
the spread from ss to ff stayed at 22 to 32 points (c2, c11, f2 and f3). Low-threshold rails narrowed it from 25 to
23 points in the line with one pair per stage (c2 to c3) and add gate load that the range cannot afford
(dline-unstarved-floor). The present cell, with separate P and N control branches, is under 2 % at tt and spreads
about 17 points from ss to ff at V_hi, with the two on opposite sides. The tap spacing does not carry this mismatch,
since each tap interpolates between a rising and a falling rail transition, and the taps read 2.4 to 4.5 % per
stage (`*_tap_rise_fall_pct`). The 2 % goal is open at ss and ff.

On the drawn pair the worse stage reads 1.77 % at tt, 13.97 % at ss and 9.39 % at ff (`lines` on the extracted pair,
scratch runs r5_lines_ext_* and lines_head_ss, not kept). The stage's five-finger layout did not change the spread
between the corners.
