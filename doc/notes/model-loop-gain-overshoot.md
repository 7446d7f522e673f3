# Loop gain above 1 at ff_n40C_1v89

At ff_n40C_1v89 every pole run of the model ended with a loop gain a = K_DL * pfd_current / c_loop between 1.3 and
2.0. The bench stopped with an error, because -2 pi / ln(1 - a) has no value there, so none of the model rows
printed a figure at ff. With the PFD's current now taken from both sweep directions the gains are 0.73 to 1.03, and
f_ref / f_pole is 1.3 to 4.8: the fast end of the window is still missed.

## Figure of an overshooting loop

The sampled loop has its pole at z = 1 - a. Above a = 1 the pole lies on the negative real axis and the error
changes sign every cycle, so the pole sits at half the reference or beyond. We now give every gain above zero the
ratio f_ref / f_pole = 2 pi / |ln(1 - a)|, which is -2 pi / ln(1 - a) below a = 1 and at most 2 above it. A run that
overshoots therefore prints a figure and misses the fast end of the window (at least 12). A gain of zero or below
still stops the bench, because such a loop does not pull toward lock.

## Causes

Two circuit facts give the high gain, and the model's figure for the PFD's current is uncertain by about 2.

- The fast line cannot reach 8T/7 at 800 MHz. Its longest delay at ff is 1412 ps at any vctrl below 0.55 V, and 8T/7
  is 1436 ps. The calibration kicks at codes 5 to 7 take vctrl to 0.70 V and D only to 1.10 T, so late7 never sets,
  the calibration ends at code 7 and sets cal_fail. The ff runs at 600 MHz clamp to 800 MHz for the fast line too,
  because its lock points at ff lie above 800 MHz.
- Where the calibration succeeds (slow line, code 5), the kick aims with the DC pump current, while the PFD's charge
  per second of error through its zero is several times that current. The pump's own bench with vctrl held at a
  source (steady errors of -10 and +10 ps) gives 247 to 271 µA at code 7 against 75 µA DC at ff; the mean of both
  passes of the model's PFD bench gives 288 µA, the pass from the late side alone 498 µA.
- The pump's charge in a cycle depends on several cycles before it. In a development run of the PFD bench with
  five cycles held at -10, +10 and -10 ps after the level sweep (code 7), the charge at a held -10 ps ran +3.9,
  +1.2, -0.6, -2.0 and -2.8 fC at tt and had not settled, and at ff the held +10 ps level ended below the held
  -10 ps level. No steady slope can be read from a bench of that length. The PFD bench now goes down and back up
  through the levels, and the pole rows take the slope through the zero of the mean of both passes, which removes
  the bias of the sweep's direction.

With the pump bench's 3.4 times the DC current, the runs at ff would still have a near 0.7 to 0.9, far above the
window's 0.407, so the miss does not hang on the model's figure for the current.

## Runs

The model was run alone on the parameter files with scratch scripts (modelset.py, one.py, steady.py), which were not
kept. The bench figures come from the scratch run final_model_ff_n40C_1v89, not kept either.

## On the drawn pair

With the model fitted to the extracted line (CI run of commit 0abeae7), the slowest pole reads 46.5 at tt and 53.7 at
ss against at most 50, the fastest 28.0 and 24.8, the lock time 1.36 and 2.39 us, and 15 and 11 starts lock falsely.
The drawn line's K_DL near the lock point differs from the schematic's (lines on the extracted pair), while the pump
unit, the loop capacitor and the code law were chosen on the schematic line. No change has been tried on the drawn
pair yet; the first candidates are the pump unit and the K_DL ratio's fixed share (ldo-line-current).

## Attempts on the drawn pair

Each attempt is `signoff sim signoff/snetapclock.toml model` at each corner on a copy of the project with Magic's
netlist of the drawn pair (scratch runs, not kept). The model is fitted at run time to the block benches of that
copy, so the figures are model figures of the extracted line.

| attempt | change | slowest f_ref/f_pole, tt / ss / ff | fastest, tt / ss / ff | run |
|---|---|---|---|---|
| as drawn | none | 46.5 / 53.7 / 2.10 | 28.0 / 24.8 / 1.02 | CI run of commit 0abeae7 |
| 1 | I_unit 11 uA instead of 10 (`unit` 1.1), old fixed share | ss 56.5 | ss 23.3 | unit11_model_ss |
| 2 | fixed share 2.2 um fast, 1.5 um slow (K_DL ratio fix, ldo-line-current) | 49.8 / 43.4 / 4.23 | 26.2 / 22.2 / 1.87 | kdl_model_<corner> |
| 3 | attempt 2 with I_unit 11 uA | 49.9 / 42.0 / 2.67 | 25.9 / 25.1 / 0.78 | kdl_u11_model_<corner> |

- Attempt 1 made the fast line's calibration at 800 MHz, ss, end at code 6 with a late kick, where the loop's
  gain from the PFD's charge near zero gives 56.5: the kick and the loop see different currents (model-pfd-charge-gain).
- Attempt 2 is kept. It lowers K_DL at V_lo and moves the top of the fast line at ss from 822 to 834 MHz, so the
  800 MHz point sits lower on the tuning curve where K_DL is larger. The slowest pole is met at every corner, at
  tt by 0.2 (the fast line at 800 MHz, code 7, calibration not ended). The lock time is met too: 1.47, 1.65 and
  1.58 us.
- Attempt 3 leaves the tt figure where it was: at 800 MHz on the fast line at tt vctrl sits near V_hi, and the
  UP sources at code 7 are out of headroom there (cpump-window-top), so a wider unit does not add charge.

The fastest pole at ff stays missed in all three. At ff no kick reaches 8T/7, because the line's edge limit is
1.17T there (line_edge_limit), so every calibration ends at code 7 with cal_fail set, and at code 7 the PFD's
charge near zero gives a loop gain of 0.77 to 1.31 (f_ref/f_pole 1.87 to 4.23). It needs the line's edge limit
above 8T/7 with margin and a kick that calibrates on the charge the loop runs on; neither is in reach without a
new line stage and a new calibration, and both rows are pending with their own attempts.

With attempt 2 the planted loop-capacitor fault (a MIM ten times too long) is told by pole_slowest again: 155.7 at
tt and 188.3 at ss against at most 50 (scratch runs capfault_model_<corner>, not kept). At ff the same fault gives
37.1 and 20.5, inside the window: a capacitor ten times larger would mend the fast end at ff and break the slow end
at tt and ss, which says again that the gain's spread over corners and lines is wider than eight codes and the window.
