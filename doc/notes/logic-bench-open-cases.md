# Logic bench: cases the fitted circuits still miss

On the parameter files first fitted to the present circuits, the logic bench failed 7 of its 157 runs (scratch run
final1, not kept); on the committed fit it fails 77 (scratch run logic_final2, not kept, below). Each of them comes
from a circuit figure that the logic cannot work around, and each stays in the bench as a miss until the circuit
changes.

| case | result | circuit figure behind it |
|---|---|---|
| B3 a(0) = 0.30 from 0.6T, 600 MHz | lock on the slow line, but vctrl 57 cycles below the line's working floor | the code-0 kick takes D to 1.27T, and the slow line stops above 1.245T at 50 % duty (tt), so vctrl sits at 0.816 V, under the 0.827 V where the line carries its edges, until the logic resets it |
| B3 a(0) = 0.30 and 1/56 from 1.9T, 800 MHz | no start | the fast line's longest delay at tt is 1724 ps, 1.38T at 800 MHz, so no vctrl gives 1.9T |
| O2 fast and slow, -20 ps, a(0) = 0.14 | code 2, a = 0.420, above 0.407 | the code-1 kick (a = 0.28) peaks at 1.137T and misses 8T/7, because the kick delivers the DC current (19.7 µA) less 120 ps of its width, while the loop runs on the PFD's small-signal current (31.0 µA) |
| R2 slow line at 800 MHz from 0 V | one missing-edge event, then one switch and lock on the fast line | the slow line's delay at V_hi is 1353 ps at tt, so it cannot lock at 800 MHz inside the comparator window, and the switch is the required behaviour |
| CF a(0) = 0.42 | code 0 without cal_fail | the code-0 kick stops the line at about 1.24T, before D reaches 4T/3, so late3 is never seen and a loop too strong for any code cannot be told from a good one at a(0) = 0.30 |

The first and last rows need the line to carry every edge up to 1.4T (see the note on the line's edge limit). The
O2 row needs the kick and the PFD loop to see the same current, or the kick flags set where the PFD loop's gain
crosses the pole window (see the note on the PFD charge gain).

We also see the same kick shortfall in runs that pass. With the file's pump at 800 MHz the fast line calibrates to
code 7 with cal_fail at tt (a = 0.259, a good loop), and every tt run with a(0) of 1/56 or 0.024 ends at code 7 with
cal_fail (a = 0.143 and 0.192). At ff the PFD's small-signal current is 4 to 7 times its DC current, so the 600 MHz
start of L5 locks at code 5 with a = 1.70, far above the pole window, although no case of the bench judges that
gain.

## Attempts on the row

The row logic_bench counts every failing run, these seven included, so it stays missed at 7. The attempts so far,
each a full run of the bench on the fitted parameter files:

| attempt | change | failures of 157 |
|---|---|---|
| 0 | parameter files from an earlier fit, whose regulator dipped 0.55 V for 2 µs when a line restarted | 145 |
| 1 | parameter files fitted to the present circuits | 33 |
| 2 | the bench's loop follows the model deck: two lags in series, the fitted PFD charge table, the kick's lost width | 28 |
| 3 | a kick that stops the line counts as late, and the loop relocks on that code without kicking again (logic-kick-stops-line) | 10 |
| 4 | the same rule carried through the settle and confirm states | 7 |
| 5 | parameter files fitted again, with the PFD's charge law taken as the mean of a sweep from late to early and one back | 69 |
| 6 | the same, with the PFD current of codes 2 to 6 interpolated on the DC current between codes 0, 1 and 7 | 65 |
| 7 | the loop's law back to the pass from the late side, which the transistor loop follows (model-agreement); the pole current still the slope of the mean of both passes | 78 |
| 8 | an asserted comparator at a warm start is ignored for up to 96 ticks instead of 32 (logic-warm-start-pull-time) | 77 |

The seventh fit is the one committed; the eighth row is its run with the logic as committed (scratch run logic_final2).
Its pole current, the PFD and pump's charge per second of error near zero, is about 2.5 times the pump's DC current at
tt (code 1), where the first fits had 1.6 times. The calibration kick measures the DC current over a 7T/8 pulse, so the
code it keeps leaves the loop's gain in lock well above the pole window: 62 of the O2 runs, 9 of L2 and O1 end at a
from 0.40 to 0.72 against at most 0.407. Five are the line's cases of the table above. All come from one circuit
figure, the PFD and pump's charge per ps near zero against their DC current (model-pfd-charge-gain), and the line's
edge limit; the logic cannot measure the first with a kick.
