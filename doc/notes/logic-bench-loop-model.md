# Logic bench: the loop model fell behind the phase-domain model

The logic bench closes dll_ctrl's loops around a cycle model of the loop equations, and it reads the same
parameter files as the phase-domain model. Once the model took the PFD's charge law and the line's two lags from
the block benches, the bench still ran the first equations, so it disagreed with the model on every calibrated
code.

| part | bench before | model, and the bench now |
|---|---|---|
| line lag | one lag, lag_L | two lags in series, lag_L_short first, adding up to lag_L |
| PFD | DC current times the error | charge of one cycle from the pfd_q table at D - T + observer_skew, DC current beyond its ends |
| kick | I_dn (T - D/8) in the first live cycle, PFD off for 2 cycles | I_dn (min(T - D/8 - kick_short, watchdog·T) - kick_loss) in the second cycle of the kick tick, watchdog width on a stopped line, PFD off for the whole tick |
| lock window | abs(D - T - phase_offset) < window | abs(D - T) < window |
| line switch | D set at once to the new line | D follows the new line through the lags |
| loop gain a | K_DL times the DC current over c_loop | K_DL times pfd_current over c_loop, as the model's pole rows |

A case that sets a loop gain now scales the DC currents, pfd_current and the charge table together. A case that
sets a static phase error shifts the charge law, so the loop settles at that error at code 0. On the fitted files the
bench change alone took the failures from 33 to 28, most of them O2 (scratch runs run_m2_oldbench and
newbench_oldrtl, not kept).

Two parts of the model are not followed, because they are faults of the model deck, not of the loop:

- The regulator dip never reaches dvreg. The source that sets it drives 0.2 pA per volt into 1 pF for a pulse of
  50 ps, so a dip of 50 mV moves dvreg by 5e-13 V. The bench applies the dips as the loop equations give them.
- The vctrl reset is not gated by the bias, so a warm start's initial vctrl is pulled to VMID while dll_ctrl leaves
  reset and before the warm bit is written (0.998 V after 20 ns from a start at 0 V). The VMID tap is on the ladder
  of vref, so the bench resets vctrl only with bias_en, and its warm starts keep their starting vctrl.

A warm start whose delay the tuning curve never reaches now fails with that reason instead of running on an
undefined vctrl.
