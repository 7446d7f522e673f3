# False locks of the model at the three corners

The false-lock row counts every warm start that ends unlocked, off the period by more than the lock window, or with
cal_fail or range_fail. The runs that still count end locked on the period, with cal_fail set: the calibration
reached code 7 without a kick that set late7. These are no harmonic locks, but the row counts them, and we keep it
that way.

## Causes

- ff_n40C_1v89, fast line at 800 MHz: the line's longest delay is 1412 ps, and 8T/7 is 1436 ps. No kick can set
  late7, so every start on the fast line at 800 MHz ends with cal_fail (8 runs).
- ss_125C_1v71, 45 % duty at 800 MHz: the fast line loses edges above 1.178 T at this duty, and late7 sets at
  1.156 T, so 28 ps separate the two. A kick at code 5 or 6 takes D to about 1.15 T, one at code 7 to 1.22 T, where
  the line stops. late7 is sampled once a cycle and D crosses the gap within a cycle, so the flag is missed, the
  line stops and the calibration ends at code 7 with cal_fail.

Both are properties of the lines (their range and their edge loss at 45 % duty) against the calibration's target
of 8T/7.

## Attempts in the model

| attempt | ss false locks | ff false locks | scratch runs, not kept |
|---|---|---|---|
| before this round's changes | 8 | not measured | final_model_ss_125C_1v71 of the previous round |
| parameters refitted on the present cells | 6 | 16 | set_* |
| warm-start runs keep their start voltage | 4 | 16 | warm_* |
| forced line taken, PFD law with the observer taps' edges | 0 | 8 | v2_* |
| PFD law as the mean of both sweep directions | 1 | 8 | v3_* |
| law from the late side with 40 ps tap edges, pole current from the mean of both passes | 4 | 8 | final_model_* |

The first two changes made the sweep test what it claims: before them, every start relaxed to VMID and every
forced slow start ran on the fast line (see the note on the model's register writes). The PFD law moves the loop's
static error, and with it how far a kick at a given code takes D, so the ss count moves between 0 and 4 with it.
The law from the late side, which the agreement bench supports, puts the static error early (tt, code 7: -28 ps),
and at tt three forced slow starts at 800 MHz and 45 % duty, which switch to the fast line, then end at code 7
short of late7 (D/T 0.978 before the kick). The ff count is the fast line's range and does not move.
