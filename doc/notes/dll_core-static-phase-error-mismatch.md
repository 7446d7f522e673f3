# dll_core: static phase error with mismatch

The loop holds CLK8 of one reference edge on CLK0 of the next, and no trim exists, so the offset that a die's
mismatch leaves in lock must itself stay within 50 ps. The `offset` bench runs the whole core at tt on transistors
with the extracted pair and the kit's mismatch at 20 fixed seeds. The fast line runs at 800 MHz at code 3 with the
controls held, from vctrl = 0.945 V for 56 reference cycles, and the error is read over the last 20 cycles.

The row is met: the worst sample is 47.8 ps (sample 4), and none of the 20 exceeds 50 ps (`signoff sim
signoff/snetapclock.toml offset --corner tt` on commit 3767dc3). Until that commit the bench started at
vctrl = 1.115 V at code 7, and the worst sample was 123.9 ps, with 10 of 20 over the limit (the same command on
commit ec9fea3). The sections below record that fault, its attempt and its fix.

## Cause

Two things set the figure.

- The PFD reads obs0 and obs8 from the observer buffers, while the TDC takes CLK0 and CLK8 from the clock buffers.
  The loop only nulls the error at the PFD's inputs, so the skew (CLK8 - obs8) - (CLK0 - obs0) of those four buffers
  lies outside the loop and reaches the clock outputs in full. The bench prints it as buffer_skew_ps. It spreads from
  -30.1 to +23.9 ps over the 20 samples.
- The loop has not settled in the 56 cycles, with or without mismatch. The drawn pair locks 800 MHz at about 0.94 V at
  tt (`loop`), so the run starts 0.17 V above its lock point, about 250 ps off. The error then swings through ±100 ps
  with a period of about 25 cycles, from the line's lag (row line_lag, 5.5 ns at tt). The last 20 errors of a sample
  span 39 to 169 ps. With the kit's mismatch switched off, the same run ends with a worst error of 44.6 ps and a span
  of 68 ps (scratch run, not kept). At code 3, the code that `loop` calibrates to at tt, sample 1 also ended
  unsettled, at 40.5 ps.

The conditions of the bench were first tried on the pair as drawn before the range mend (commit 22a8eea), whose fast
line locks near 1.09 V at tt, because a stale layout was left in a working tree. There the loop settles within the
run, and the first three samples gave 20.9, 53.8 and 12.9 ps. Sample 2 carried a buffer skew of -47.1 ps.

## Attempts

1. The PFD reads CLK0 and CLK8 themselves, as the plan has it. Every phase carries one PFD input, the PFD's own on
   CLK0 and CLK8 and a dummy (the two gates of one flop's clock input) on CLK1 to CLK7, each with 4 fF of wire. obs4
   still arms the PFD, and the AFLC, the lock sampler and the edge divider keep the observer taps. The loop model
   lost its observer-skew term, and its parameter files were fitted again. All runs were on commit ec9fea3 with the
   change applied in a scratch tree (not kept).

   | figure | before | with the change | limit |
   |---|---|---|---|
   | offset, worst sample | 123.9 ps | 141.1 ps (sample 1) | at most 50 ps |
   | offset, samples over 50 ps | 10 of 20 | 5 of 20 | none |
   | offset, largest \|mean of the last 20 errors\| | 38.9 ps | 28.8 ps | |
   | offset, without mismatch | 44.6 ps | 39.2 ps | |
   | offset on the older pair, samples 1, 2, 3 | 20.9, 53.8, 12.9 ps | 23.2, 14.3, 9.0 ps | |
   | `loop` static error, tt, ss, ff | 25.1, 28.3, 15.9 ps | 19.7, 22.6, 20.4 ps | at most 50 ps |
   | `loop` power at tt | 6.221 mW | 6.366 mW | at most 6 mW |
   | phase_spacing | 35.36 ps | 33.32 ps | at most 15 ps |
   | supply_ripple, tt, ss, ff | 3.73, 5.63, 1.94 ps | 3.96, 5.51, 2.33 ps | at most 8 ps |
   | pole_fastest at ff (model) | 7.59 | 2.39 | at least 12 |
   | pole_slowest at ss (model) | 25.3 | 36.45 | at most 50 |
   | model_agreement, tt, ss, ff | 20.1, 31.0, 39.8 % | 20.2, 29.7, 29.7 % | at most 20 % |
   | logic_bench failures | 78 | 77 | 0 |

   On the older pair the change removes the skew term: sample 2's mean error went from -52.0 to -4.3 ps. On the
   drawn pair it halves the samples over the limit, but the run still ends unsettled, and sample 1 swings wider than
   any sample did before. The refitted model puts pole_fastest at ff at 2.39, against 7.59 before, because the
   fitted current through the PFD's zero at code 7 at ff rose from 88.8 to 308.5 µA. Only the PFD run's input names
   and loads (20 fF and the wire in place of 10 fF, both driven through 50 ohm) and the dropped skew changed in that
   fit, so that current is a fragile figure. The change worsens a listed miss by more than a tenth and is left out.

A mend on the offset side alone cannot meet the row at these conditions. Without any mismatch the unsettled run
already leaves 39 to 45 ps of the 50 ps. The row needs a run that reaches lock on the drawn pair, which means a start
near its lock point or a longer run, or a line with a shorter lag.

## Fix: the start at the lock point

The bench's start, vctrl = 1.115 V at code 7, was the lock point and calibrated code of the pair before the range
mend, and had been kept when the pair was redrawn. The present pair locks 800 MHz at 0.945 V at tt, at code 3 (the
`loop` bench on the extracted pair, CI run of commit 7c9b7d9). The bench now starts there; the run length, the held
cycles and every other condition are the same, and the circuit is unchanged. From `signoff sim
signoff/snetapclock.toml offset --corner tt` on commit 3767dc3 (extracted pair, the other blocks as schematics):

| figure | start at 1.115 V, code 7 (ec9fea3) | start at 0.945 V, code 3 (3767dc3) | limit |
|---|---|---|---|
| worst sample | 123.9 ps (sample 9) | 47.8 ps (sample 4, mean -38.9 ps) | at most 50 ps |
| second worst | | 41.5 ps (sample 7, mean -33.5 ps) | |
| samples over 50 ps | 10 of 20 | none of 20 | |
| worst error per sample | 34.1 to 123.9 ps | 6.5 to 47.8 ps | |
| buffer skew, (CLK8 - obs8) - (CLK0 - obs0) | -30.1 to +23.9 ps | -30.4 to +23.9 ps | |
| mean error at the PFD's inputs | | -17.5 to +15.9 ps | |
| spread of the last 20 errors | 39 to 169 ps | 9.1 to 27.6 ps | |
| CPU a sample | 206 to 280 s | 229 to 287 s | |

The buffer skew is the same as before, so the first cause stands: in the two worst samples it is -30.4 and -28.6 ps
of mean errors of -38.9 and -33.5 ps. The loop still rings at the end of the run. The errors of sample 4 over the
whole run (read from its wave file) swing from +60 ps through -67 ps, back to -17 ps and down to -48 ps, with a
period of about 25 cycles, and end at -29 ps. The last 20 cycles hold the trough at -48 ps, so the figure includes
that ringing. The run was not lengthened: it meets the row at 56 cycles, and a longer run would add to the CPU time
of CI, which is over its budget (ci_cpu in the pending list). The row has 2.2 ps to spare.
