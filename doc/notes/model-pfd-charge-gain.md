# PFD charge per cycle is twice the DC pump current

The model's first PFD took its charge as the DC pump current times the error, as the loop equations have it. The
PFD and pump bench (`model/blocks.py`, PFD driving cpump on its own MIM capacitor, obs8 a period plus -20 ps and
+20 ps behind obs0 at 800 MHz) gives about twice that at every code and corner:

| corner | code | DC current | charge per second of error | zero offset |
|---|---|---|---|---|
| tt | 0 | 39.8 µA | 87 µA | +1.0 ps |
| tt | 3 | 159 µA | 314 µA | +14 ps |
| tt | 7 | 309 µA | 655 µA | +15 ps |

## Cause

UP and DN are both on for the reset pulse of about 110 ps. The side that stays on alone for the error first
delivers a burst, near 60 µA at code 0 with 2 ps time steps, before it settles to its DC value, so the last
picoseconds of a pulse carry more than the DC current. The zero offsets match the static phase error of the
transistor loop (12 ps at code 2).

## Consequence

The kick is a long pulse and sees about the DC current, while the PFD loop sees twice it. The calibration keeps a
code for a loop gain of about 0.125 to 0.36 on its kick, which leaves the PFD loop at twice that, and the model's
fast pole row (f_ref / f_pole of at least 12) is missed at tt where the calibrated code is 2 or more.

## Fix

The model carries the PFD's charge per cycle as a table against the error at its inputs, by code, measured on eight
levels from +90 to -90 ps and back (see the note on the agreement run). The pump remembers several cycles, so a
single pass biases the law toward the side it comes from. The loop keeps the pass from the late side, which the
transistor loop follows after a late step, and the pole rows take pfd_current from the mean of both passes. For
codes 0, 1 and 7 it is the slope through the zero; the codes between take it interpolated on the DC current, because
the zero of an interpolated law can fall on a flat stretch that neither measured law has there (tt, code 3: 16.7 µA
against 62.6 µA). The circuit fix belongs to the pump: the steered branch must come out of the reset overlap at its DC
current (matched source nodes, or a slower switch edge), or the kick calibration must aim at the PFD's gain.

## Attempts

We tried to bring the charge per picosecond of error near zero down to the DC current with changes to the PFD and
pump schematics in a scratch copy, and ran `cpump_static` and `cpump_current` at tt after each change. Every figure
below is from the schematic. The charge per picosecond is the bench's charge_per_ps_ac, which in aC per ps equals the
effective current in µA. The bench measures codes 0 and 7 only. I_cp is the mean of I_up and I_dn at vctrl 1.0 V in
`cpump_current`, 9.52 µA at code 0 and 76.1 µA at code 7. No attempt changed it, nor the worst UP/DN mismatch of
0.17 % or the idle leakage.

Before the attempts we looked at where the gain comes from. In `pfd_transfer` at tt the PFD's UP width less its DN
width is -12.3 ps at -10 ps of offset and +15.9 ps at +10 ps, so the PFD alone gives 1.41 ps of width per ps of
error (scratch run run_base_pfd_transfer). The reset NOR trips while the lagging flop's held node is still
falling, and the lagging output clears sooner than the leading one. The pump multiplies this by about 1.8. Its dump
gates do not finish their slow edges within a pulse of 120 ps, and the split branches hang on the other side's dump
gate, so the charge of each pulse follows the edges of the other pulse. In a probe at code 0 and 1.0 V the charge
through the UP switch moved by 13.4 µA per ps and through the DN switch by 11.5 µA per ps, where the two together
should move by I_cp (a scratch run).

| attempt | change | scratch run | charge per ps / I_cp, code 0 at 0.78, 1.00, 1.26 V | same, code 7 | static_worst_ps | pump power, code 0 and code 7 |
|---|---|---|---|---|---|---|
| base | none | run_base_static, run_base_current | 2.53, 2.59, 2.55 | 2.76, 2.74, 2.75 | 9.9 | 0.320 to 0.325 mW, 0.654 to 0.677 mW |
| 1 | PFD reset NOR pull-ups 2 to 1 µm, so the reset waits for the later flop | run_a1 | 1.35, 1.41, 1.16 | 0.86, 0.97, 0.78 | 38.9 | 0.326 to 0.332 mW, 0.707 to 0.741 mW |
| 2 | as 1, and the weak pfets of the pump drivers twice as wide, so the slow rise matches the slow fall | run_a2 | 1.45, 1.47, 1.28 | 0.81, 1.07, 0.97 | 18.4 | 0.341 to 0.347 mW, 0.732 to 0.768 mW |
| 3 | as 1, and the split branches and their balance dummies taken out of the pump (16 devices) | run_a3 | 1.09, 1.08, 1.08 | 0.90, 0.88, 0.88 | 7.7 | 0.322 to 0.326 mW, 0.673 to 0.696 mW |
| 3b | the pump of attempt 3 with the PFD unchanged | run_a5 | 1.95, 1.92, 1.93 | 2.43, 2.24, 2.33 | 4.8 | 0.316 to 0.320 mW, 0.631 to 0.646 mW |

The scratch runs were not kept. Each held the two cells and their difference from the project.
The costs were as follows.

- Attempt 1 raised the worst static error from 9.9 to 38.9 ps. The charge at zero offset grew from 0.24 to 0.40 fC
  per cycle (code 0, 1.26 V), and code 7 drew 0.05 to 0.06 mW more.
- Attempt 2 brought that charge back to 0.22 fC, but the worst static error is still 18.4 ps. The charge is the
  same as before, and the error in picoseconds is larger only because the gain is now close to I_cp. The high gain
  of the present design hides part of its edge charge. The wider weak pfets cost 0.02 mW at code 0 and 0.08 to
  0.09 mW at code 7, where the budget of 0.50 mW is already missed.
- Attempt 3 gave the best gain and a lower static error, but its reset pulse is 212 ps at tt against 122 ps, and
  the PFD draws 0.349 mW against 0.337 mW (run_a3/pfd_transfer, run_base_pfd_transfer). At ss_125C_1v71 the reset
  pulse is 272 ps against 162 ps, and two points of `pfd_transfer` fail. At a line delay of 0.4T the UP pulse is
  770 ps and the DN pulse 249 ps, where the unchanged PFD gives 174 and 893 ps (run_a3/pfd_transfer_ss,
  run_base_pfd_transfer_ss). We have not traced this failure. A check with NOR pull-ups of 1.5 µm and the same pump
  gave a reset pulse of 201 ps at ss and still failed one arming point (run_a4/pfd_transfer_ss).
- Attempt 3b costs the reason the split branches were added. The overlap now carries the full current, so the
  mismatch share of the static error is no longer cut to two thirds. The UP/DN mismatch is 0.17 % at tt, and we
  did not run `cpump_current` at ss.

At ss_125C_1v71 attempt 3 gives 10.5, 10.5 and 10.3 µA per ps at code 0 and 66.2, 65.5 and 57.1 µA per ps at code 7,
with a worst static error of 3.8 ps, against 24.2, 24.2 and 23.6 µA and 206.6, 210.8 and 186.8 µA and 6.8 ps for the
unchanged cells (run_a3/static_ss, run_base_static_ss). We ran no ff corner and no crossing, no `cpump_loop`
and no transistor loop, and `pfd_transfer` only for the base and attempt 3 (tt, ss) and the 1.5 µm check (ss).

The excess gain has two causes, and each can be removed. A later reset lets both flops settle
before they are cleared, and without the split branches the pump's charge no longer follows the other pulse. Both
together bring the charge per picosecond to 1.08 times I_cp at code 0 and 0.88 times at code 7 at tt. The weaker
reset NOR cannot be taken, because it breaks the arming at ss. Taking out the split branches alone is safe in what
we ran and lowers the static error, but leaves the gain at 1.9 to 2.4 times I_cp. The PFD half needs a reset that
waits for the later flop without a longer pulse, for example a faster fall of the held nodes, which we have not
tried. Until then the pending row stays and the model keeps its measured law.
