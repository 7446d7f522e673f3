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
