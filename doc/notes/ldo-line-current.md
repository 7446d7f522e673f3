# ldo: the K_DL ratio of 9.65 at ss came from the bench, not from the regulator

Since the line's stage was made stronger (dline-extracted-speed), the fast line draws 1.4 to 1.5 mA from vreg at its
lock point, where the regulator was drawn for about 0.9 mA (ldo-load-step). The `lines` bench then read a K_DL
ratio of 9.65 for the fast line at ss_125C_1v71 on the extracted pair (1188 ps/V at V_lo, 123 ps/V at V_hi,
scratch run r5_lines_ext_ss_125C_1v71, not kept), while the same points with vreg held by a source gave 2.93. The
held and regulated runs agreed at tt, so we suspected that the regulator lost vreg at ss, 1.71 V and 125 C.

## The regulator at the larger load

The regulator holds vreg under the larger current at every corner we ran. The figures below are from the
schematic regulator and bias with a current sink on vreg (scratch decks, not kept).

| figure | ss_125C_1v71 | tt |
|---|---|---|
| vreg with no load | 1.48783 V | 1.49973 V |
| vreg at 1.4 mA | 1.48767 V | 1.49962 V |
| pass device at 1.4 mA, Vsd against vdsat | 222 mV against 128 mV | |
| output impedance peak at 0.9 mA | 25.7 ohm at 32 MHz | 22.5 ohm at 36 MHz |
| output impedance peak at 1.4 mA | 25.7 ohm at 45 MHz | 22.4 ohm at 50 MHz |
| output impedance peak at 2.0 mA | 33.1 ohm at 53 MHz | 28.2 ohm at 60 MHz |
| dip for a 0.9 to 1.4 mA step in 100 ps | 9.4 mV | 8.2 mV |
| dip for a resuming line, 0.14 to 1.55 mA in 200 ps | 41.1 mV | 36.0 mV |

The resume dip is 30.6 mV at ff_n40C_1v89, so all three corners stay under the 50 mV the decoupling was sized
for. The loop is no less damped at 1.4 mA than at 0.9 mA. At 2 mA the impedance peak is a third higher, so that is
the load at which the loop would need attention. cells/ldo.spice is unchanged.

## Cause

Each band end of `lines` is the mean of two points 20 mV to either side of a comparator threshold, and K_DL is
their difference over 40 mV. Each point ran for four periods of a reference whose period is the delay that the
first pass found there, and the bench took the last edge that got through all taps. Two things went wrong:

- The line had not settled. Once it starts switching, its starving buses move for about 8 ns at ss, and the delay
  rises by 20 ps at V_hi and 60 ps at V_lo over that time, also with vreg held. One period of this drift (about
  10 ps at V_hi) is as large as the 17 ps that K_DL makes over 40 mV.
- At V_hi the slower point runs just longer than its period and the faster one just shorter. In four periods the
  last edge of the slower point could end after the stop, and that point was then read one launch earlier than
  its partner.

In the r5 run both happened together. The delays per launch were 1169.8 and 1171.3 ps at V_hi - 20 mV against 1153.7,
1155.7 and 1166.4 ps at V_hi + 20 mV, so the bench compared 1171.3 with 1166.4 ps and found 123 ps/V. Read on the
same launch, the gain is 390 to 447 ps/V at every launch. The same deck with vreg held at 1.48768 V gave the same
wrong figure (157 ps/V), while vreg in the regulated run stayed between 1.4860 and 1.4903 V. The held figure of
2.93 had been taken at a period of 1169 ps instead of 1164 ps, which put both points on their third launch. At tt
the slower point's third edge ended 150 ps before the stop, which is why tt agreed.

A third effect showed up in longer runs. The bench starts each run from an operating point that carries a
preload on vreg, and one preload serves all four points of a band deck. It is taken from a first-pass current
that includes the first, idle period. In the r5 deck it was 956 uA against 1.52 mA running at V_hi, so vreg sagged
by 8.7 mV over the first 10 ns and then recovered over hundreds of nanoseconds. Both points of a pair see the same
vreg to 0.1 mV, but the line's bias lags a moving vreg differently at the two control voltages. In a sixteen-period
band deck of 756642b whose preload lay 256 uA above the current at V_lo, K_DL at V_lo wandered between 1065
and 1230 ps/V from launch to launch. With vreg held it settles to 1124.7 ps/V by the ninth launch.

## Attempts

Scratch runs at ss_125C_1v71 on the extracted pair, not kept. Probe decks are the bench's own band decks with vreg
and the regulator nodes written out.

| run | netlist | change | fast K_lo, K_hi | fast ratio |
|---|---|---|---|---|
| r5_lines_ext_ss_125C_1v71 | r5 | bench as it was | 1188, 123.1 | 9.65 |
| probe/ss_held | r5 | the same band deck, vreg held at 1.48768 V | last edges: 1178, 157 | about 7.5 |
| probe/ss_reg, probe/ss_held | r5 | read on the same launch, four periods | 1188, 391 | 3.04, held 3.01 |
| probe/ss_reg_c12 | r5 | twelve periods, same launch, regulator | 1293, 448 | 2.89 |
| probe/ss_held_c12 | r5 | twelve periods, same launch, vreg held | 1287, 444 | 2.90 |
| lines_head_ss | 756642b | bench as it is | 1235, 433.1 | 2.852 |
| patched_head_ss | 756642b | ten periods, same launch, regulator, first-pass current from the second period | 1073, 408.7 | 2.626 |
| probe/head_ss_reg14 | 756642b | sixteen periods, same launch, regulator | 1065 to 1230, 372 to 439 | |
| probe/head_ss_held14 | 756642b | sixteen periods, same launch, vreg held | 1124.7, 430.5 | 2.613 |
| held_head_ss | 756642b | ten periods, same launch, vreg held at the regulator's level | 1121, 430.7 | 2.603 |

Reading on the same launch alone is not enough. On four periods it reads V_lo on the third launch and V_hi on the
second, in different states of settling.

With the tree of 756642b the bench as it is happens to read all points on their third launch (the first tap now
fires about 100 ps earlier). So it gave 2.852 at ss and 2.987 at tt, but the pairs still move by up to 15 % from
one launch to the next.

## Fix

The `lines` bench must read its band on a settled line:

- Each band point runs ten periods instead of four.
- Both points of a pair are read on the same launch, the latest one whose edge gets through all taps in both
  runs.
- The band runs on vreg held at the regulator's level at rest (vreg_line of the first pass), as the floor run
  already does. At lock the regulator sits within 0.2 mV of that level, and its recovery from the start of a run
  lasts far longer than the run itself.

With these changes the results on the extracted pair of 756642b (regulator and bias schematic) are:

| figure | ss_125C_1v71, as is | ss_125C_1v71, changed | tt, as is | tt, changed |
|---|---|---|---|---|
| fast K_DL at V_lo, V_hi (ps/V) | 1235, 433.1 | 1121, 430.7 | 1134, 379.6 | 1221, 466.0 |
| line_gain_ratio (fast) | 2.852 | 2.603 | 2.987 | 2.620 |
| slow line ratio | 2.242 | 2.236 | 1.532 | 1.585 |
| range_high (MHz) | 851.9 | 848.1 | 871.1 | 866.6 |
| range_low (MHz) | 444.6 | 437.1 | 448.8 | 442.0 |
| line_overlap (%) | 11.56 | 12.0 | 15.98 | 16.4 |
| line_starved_share | 0.3318 | 0.3347 | 0.3901 | 0.3933 |

The runs are lines_head_ss and lines_head_tt (the bench as it is) and held_head_ss and held_head_tt (a copy of the
bench with the change, on the same header and cells). In these runs the band delays change by less than 0.3 ps
from the eighth to the ninth launch, except on the slow line at V_lo at tt, which moves by a few picoseconds from
edge to edge. The band ends become 0.4 to 1.7 % longer, because the line has settled.

## The drawn pair misses the K_DL ratio at ss and ff

On Magic's netlist of the pair the K_DL ratio of the `lines` bench is 3.47 for the fast line at ss_125C_1v71
(1460 ps/V at V_lo, 421.4 ps/V at V_hi) and 3.12 for the slow line at ff_n40C_1v89 (2029 and 650.3 ps/V), against
the specification's 3. It is 2.61 at tt. The schematic met the row, and so did the netlist with merged fingers
(held_head_ss above, 2.603 at ss with 1121 and 430.7 ps/V). Between those runs and the CI run of commit 0abeae7
the benches moved to Magic's netlist and the phase buffer's clock input was widened. We did not separate the two.

### Cause

At V_lo the control NMOS on vctrl (XMCTL, XMCTLN) carries a small part of the control current, so the fixed share
on vreg (XMMIN, XMMINN) sets the current and K_DL there follows the gain of XMCTL over the square of that current.
At V_hi XMCTL carries most of the current and a small change of the fixed share hardly matters. K_DL at V_lo is
therefore steep in the fixed share. A tenth more width on XMMIN lowers K_DL at V_lo by a quarter and leaves it at
V_hi unchanged (fast line at ss, a0 to a3), and 7 % more lowers the slow line's by 28 % at ff (a8 to a7). On the
drawn pair both lines sit just below the width at which the ratio holds at 3. We read this from the band figures
alone and did not probe the device currents.

### Attempts

Each run is a copy of the CI band deck (`fast_band` or `slow_band` of the CI run of commit 0abeae7, ci3 in the
table) with XMMIN and XMMINN of one line resized in Magic's netlist (XMMINN a third of XMMIN, junction areas scaled
as in the schematic). The band period follows the delay at each end, as the bench's first pass would set it, and the
points are read as the bench reads them. The runs are scratch runs, not kept. Band ends are the delay D at V_lo and
V_hi.

| run | line, corner | XMMIN, XMMINN (um) | K_DL at V_lo, V_hi (ps/V) | ratio | D at V_lo | D at V_hi |
|---|---|---|---|---|---|---|
| ci3 (as drawn) | fast, ss | 2, 0.67 | 1460, 421.4 | 3.465 | 1703 ps | 1216 ps (822.3 MHz) |
| a0_ss_fast_w2_repeat | fast, ss | 2, 0.667 | 1459, 426.5 | 3.421 | 1705 ps | 1217 ps (821.8 MHz) |
| a3_ss_fast_w2.2 | fast, ss | 2.2, 0.733 | 1094, 426.1 | 2.567 | 1625 ps | 1199 ps (834.0 MHz) |
| a2_ss_fast_w2.5 | fast, ss | 2.5, 0.833 | 881, 353.0 | 2.497 | 1524 ps | 1175 ps (851.4 MHz) |
| a1b_ss_fast_w3 | fast, ss | 3, 1 | 627, 282.9 | 2.217 | 1399 ps | 1141 ps (876.8 MHz) |
| ci3 (as drawn) | slow, ss | 1.26, 0.42 | 2338, 1101 | 2.123 | 2396 ps (417.3 MHz) | 1518 ps |
| a9_ss_slow_w1.35 | slow, ss | 1.35, 0.45 | 1643, 849.8 | 1.933 | 2269 ps (440.7 MHz) | 1489 ps |
| a5_ss_slow_w1.5 | slow, ss | 1.5, 0.5 | 1344, 801.5 | 1.677 | 2112 ps (473.5 MHz) | 1451 ps |
| ci3 (as drawn) | slow, ff | 1.26, 0.42 | 2029, 650.3 | 3.121 | 2027 ps (493.4 MHz) | 1247 ps |
| a8_ff_slow_w1.26_repeat | slow, ff | 1.26, 0.42 | 2029, 650.3 | 3.121 | 2027 ps (493.4 MHz) | 1247 ps |
| a7_ff_slow_w1.35 | slow, ff | 1.35, 0.45 | 1456, 623.0 | 2.337 | 1939 ps (515.7 MHz) | 1230 ps |
| a4_ff_slow_w1.5 | slow, ff | 1.5, 0.5 | 593, 615.0 (period 5 % long) | 0.964 | 1809 ps (552.9 MHz) | 1203 ps |
| a4b_ff_slow_w1.5 | slow, ff | 1.5, 0.5 | 1378, 612.2 | 2.251 | 1802 ps (554.8 MHz) | 1205 ps |

Note that the reading at V_lo depends on the band period. a4 ran at a period 5 % longer than the delay at V_lo and
read 593 ps/V where a4b, at the delay, reads 1378 ps/V, although the delays agree within 7 ps. a1 ran 10 % long and
read 677 ps/V against 627 ps/V in a1b. a5 ran 6.5 % long at V_lo, so its K_DL there is uncertain, while its delays
serve. a0 and a8 repeat the CI decks through our scripts. a8 agrees exactly, and a0 within 1.2 % on K_DL at V_hi
because its XMMINN is 0.667 um instead of the drawn 0.67 um.

A tenth more width on the fast line's XMMIN brings the ratio at ss to 2.57 and shortens the delay at V_lo by 80 ps,
while the top of the range rises to 834 MHz. The fast line then draws 1578 uA from vreg at V_hi instead of 1571 uA,
and 1156 uA instead of 1108 uA at V_lo.

### What a fix would cost

The fast line cannot be mended alone. With XMMIN at 2.2 um its delay at V_lo is 1625 ps, and against the slow line
as drawn (1518 ps at V_hi) the lines overlap by 7.0 % at ss, under the specification's 8 %. The slow line must
become faster at V_hi with it, and the same lever does that while it mends the slow line's ratio at ff.

| slow XMMIN | overlap at ss, fast XMMIN 2.2 um | slow ratio at ff | bottom of the range, ss and ff |
|---|---|---|---|
| 1.26 um (as drawn) | 7.0 % | 3.121 | 417.3, 493.4 MHz |
| 1.35 um | 9.1 % | 2.337 | 440.7, 515.7 MHz |
| 1.5 um | 12.0 % | 2.251 | 473.5, 554.8 MHz |

The overlap divides the fast line's delay at V_lo (a3) by the slow line's at V_hi (a9, a5). A fix would be XMMIN at
2.2 um on the fast line and 1.5 um on the slow line, with XMMINN at a third of each. It keeps 4 points of overlap
margin at ss, and the slowest frequency at ff stays 45 MHz under the specification's 600 MHz. At 1.35 um the overlap
margin at ss would be only 1.1 points. The fix needs:

- the two devices of each line redrawn in the layout script, and a new extraction with DRC and LVS;
- the full `lines` bench at all three corners, because tt, the fast line at ff and the slow line at tt were not
  run here, nor the edge, lag and floor points;
- the model's line curves and the pump-code calibration refitted, because K_DL at V_lo falls by a quarter or more
  and the loop pole falls with it;
- the schematic rerun with the same widths.

The current from vreg at V_hi rises by 7 uA on the fast line at ss (a3) and by 57 uA on the slow line at ff (a4b).
The power row at tt was not run.

### Drawn (fix applied)

The fix is drawn: XMMIN 2.2 um on the fast line and 1.5 um on the slow line, XMMINN a third of each (0.73 and
0.5 um drawn), in `layout/dline_pair.tcl` and the schematic. DRC and LVS are clean and the pair bench reads 855.8 MHz
at ss (`signoff run signoff/dline_pair.toml`, a scratch run, not kept). The `lines` bench on the extracted pair
(`signoff sim`, scratch runs, not kept):

| figure | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| K_DL ratio, worse line | 2.131 | 2.213 | 2.299 |
| range_low (slow line at V_lo) | 497.1 MHz | 474.3 MHz | 553.0 MHz |
| range_high (fast line at V_hi) | 877.9 MHz | 833.9 MHz | 971.8 MHz |
| overlap | 15.56 % | 12.33 % | 18.06 % |
| starved share | 0.385 | 0.330 | 0.423 |
| line current | 1505 uA | 1508 uA | 1517 uA |

The ratio is met at every corner with 0.7 of margin; the range and overlap rows stay met.
