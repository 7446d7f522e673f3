# dll_core: static phase error with mismatch

The loop holds CLK8 of one reference edge on CLK0 of the next, and no trim exists, so the offset that a die's
mismatch leaves in lock must itself stay within 50 ps. The `offset` bench runs the whole core at tt on transistors
with the extracted pair and the kit's mismatch at 20 fixed seeds. The fast line runs at 800 MHz at code 7 with the
controls held, from vctrl = 1.115 V for 56 reference cycles, and the error is read over the last 20 cycles.

On the drawn pair (`signoff sim signoff/snetapclock.toml offset --corner tt` on commit ec9fea3) the worst sample is
123.9 ps (sample 9), and 10 of the 20 samples exceed 50 ps.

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
