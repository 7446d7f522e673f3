# Lock time at 600 MHz, ss_125C_1v71

The model's start-ups at 600 MHz take 2.2 to 2.5 µs from the end of the regulator wait at ss_125C_1v71, against the
specification's 2 µs. Both lines calibrate in these runs, one after the other.

## Cause

At ss the fast line reaches one period of 600 MHz at 0.767 V, on V_lo itself. The sequencer starts on the fast line,
the AFLC and the PFD bring vctrl to that point, and the calibration begins there. The fast line's longest delay at
ss is 1894 ps, or 1.14 periods, below late7's 1.156, so no kick sets late7. The calibration runs through all eight
codes, about 1.2 µs, until a kick takes vctrl below V_lo and the comparator switches to the slow line. The slow line
then runs its own forcing and calibration, another 1.0 to 1.3 µs.

This is the fast line's range at ss against the comparator window and the calibration's target, with the
sequencer's order of line selection and calibration. The model reproduces it; it does not cause it.

## Attempts in the model

| attempt | lock_time_us at ss | scratch run, not kept |
|---|---|---|
| before this round's changes | 4.80 (one start never locked) | final_model_ss_125C_1v71 of the previous round |
| parameters refitted on the present cells | 2.37 | set_ss_125C_1v71 |
| warm-start runs keep their start voltage | 2.37 | warm_ss_125C_1v71 |
| forced line taken, PFD law with the observer taps' edges | 2.49 | v2_ss_125C_1v71 |
| PFD law as the mean of both sweep directions | 2.49 | v3_ss_125C_1v71 |
| law from the late side with 40 ps tap edges | 2.35 | final_model_ss_125C_1v71 |

The start on the fast line and the switch at 1.2 µs after the wait are the same in every attempt (t_switch 1.55 µs
in the run, the wait ending at 0.33 µs).
