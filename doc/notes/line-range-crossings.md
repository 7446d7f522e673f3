# dline_pair: the range at the cold and hot crossings

The three sign-off corners pair slow process with heat and fast process with cold. For this line pair those are not
the extremes. Cold, the fast line's top fell below 800 MHz at typical and slow process, and hot at ff the slow line's
foot rose above 600 MHz. The lines bench on the extracted pair of commit 22a8eea, run at every crossing of tt, ss and
ff with 1.71 and 1.89 V and -40 and 125 °C (`signoff sim signoff/snetapclock.toml lines --corner CORNER --at
temp=-40,125 --at vdd=1.71,1.89`), gave:

| process | vdd | temperature | fast line at V_hi | slow line at V_lo | overlap |
|---|---|---|---|---|---|
| ss | 1.71 V | -40 °C | **592.9 MHz** | 328.6 MHz | 17.9 % |
| ss | 1.89 V | -40 °C | **622.1 MHz** | 349.7 MHz | 17.9 % |
| tt | 1.71 V | -40 °C | **744.1 MHz** | 415.2 MHz | 18.2 % |
| tt | 1.89 V | -40 °C | **774.5 MHz** | 437.9 MHz | 18.4 % |
| ff | 1.71 V | 125 °C | 1158 MHz | **685.9 MHz** | 11.1 % |
| ff | 1.89 V | 125 °C | 1187 MHz | **709.3 MHz** | 11.6 % |
| tt | 1.89 V | 125 °C | 1011 MHz | 595.5 MHz | 12.4 % |

## Cause

Two things moved the band the wrong way with temperature.

- The control NMOS of each branch works into a PMOS diode on vreg. At -40 °C the diode's threshold rises, its drain
  sits lower, and the control devices leave saturation. The N branch's diode (XMSUM, 1.6/0.15 µm) lost the most, so
  the N-starved fall grew cold: at ss, -40 °C, 1.71 V the middle rail's fall took 188 ps (rail a4 to a5, fast line
  at V_hi), and 132 ps with the low-threshold diode of attempt 1 below.
- At V_hi the P starving device is nearly fully on (pstarve at 0.15 V at ss, -40 °C, with the control NMOS at
  0.13 V drain to source against 0.45 V of saturation voltage, operating point of attempt 1's netlist). The rise is
  then set by the unstarved PMOS path, 957 ps of floor at ss, -40 °C against 698 ps at tt, and the control current
  cannot buy it back.

Hot at ff, the slow line's fixed share (XMMIN, gate on vreg) alone held the line at 604 MHz with vctrl at 0 V, so no
setting of vctrl reached 600 MHz there.

## Attempts

All three ran on the extracted pair of commit 22a8eea with device sizes edited in the extracted netlist, through the
band figures of the lines bench (scratch runs, not kept). Attempt 1 was also tried on a study in an earlier session,
whose runs were not kept either.

| attempt | change | fast at V_hi, ss -40 °C 1.71 V | slow at V_lo, ff 125 °C 1.89 V | what it cost |
|---|---|---|---|---|
| 1 | N branch diode and copy as low-threshold PMOS, L 0.35 µm, 8 and 13 µm in 2 and 4 fingers; switches 4 µm | 1255 ps | 1289 ps | rise and fall 9.8 % apart at tt, starved share 0.275 at tt |
| 2 | earlier study: low-threshold rail NMOS in the stage | 1178 ps | 1827 ps | rise and fall 27.5 % apart at tt, lines apart at ff, 125 °C |
| 3 | attempt 1, P starving devices and their replica twice as wide (25.6 µm in five 5.12 µm fingers, XMPD 7.6 µm) | 1101 ps | 1182 ps | taller row; both lines too fast, so the controls were sized again |

Attempt 1 keeps the fall flat over temperature, but at tt the fall then outruns the rise. Attempt 2 lowers the floor
the same way but unbalances the rails. Attempt 3 lowers the floor of the rise and brings the rails back into step at
tt (1.9 %), so it was taken, with these control sizes:

| control | ctl_w | min_w | XMMIN length | XMCOPY |
|---|---|---|---|---|
| fast | 3.9 µm (was 4.1) | 1.8 µm (was 2.2) | 2.4 µm (was 2) | 13 µm |
| slow | 2.31 µm (was 2.57) | 1.5 µm | 4.3 µm (was 2) | 16.5 µm |

The longer XMMIN of the slow line lowers its fixed share, so the foot falls below 600 MHz at ff, 125 °C. The slow
line's own XMCOPY brings its rise and fall back into step at tt with that smaller share, and the fast line's longer
XMMIN widens its band so that its foot stays 8 % past the slow line's top at ff, 125 °C. The slow share is held by
the K_DL ratio at ff, -40 °C, and the foot at ff, 125 °C, 1.89 V has the least margin.

## Result

The lines bench on the redrawn pair (`make crossings` and `signoff sim signoff/snetapclock.toml lines --corner tt`
on commit 2d5e8e4, Magic's extraction of the layout) covers 600 to 800 MHz at every crossing. The ss rows carry high
R and C and the ff rows low R and C, as the ss and ff corners do.

| process | vdd | temperature | fast line at V_hi | slow line at V_lo | overlap | K_DL ratio, worse line | starved share |
|---|---|---|---|---|---|---|---|
| ss | 1.71 V | -40 °C | 839.5 MHz | 285.2 MHz | 23.8 % | 2.42 | 0.31 |
| ss | 1.89 V | -40 °C | 867.5 MHz | 300.8 MHz | 25.0 % | 2.13 | 0.32 |
| ss | 1.71 V | 125 °C | 930.4 MHz | 380.7 MHz | 19.5 % | 2.78 | 0.33 |
| ss | 1.89 V | 125 °C | 956.2 MHz | 394.8 MHz | 19.6 % | 2.98 | 0.33 |
| tt | 1.71 V | -40 °C | 1030 MHz | 335.6 MHz | 24.7 % | 2.28 | 0.33 |
| tt | 1.89 V | -40 °C | 1063 MHz | 353.3 MHz | 25.8 % | 2.36 | 0.33 |
| tt | 1.80 V | 27 °C | 1076 MHz | 395.9 MHz | 22.4 % | 2.23 | 0.34 |
| tt | 1.71 V | 125 °C | 1102 MHz | 457.9 MHz | 17.1 % | 2.74 | 0.34 |
| tt | 1.89 V | 125 °C | 1131 MHz | 474.5 MHz | 17.1 % | 3.05 | 0.34 |
| ff | 1.71 V | -40 °C | 1258 MHz | 395.1 MHz | 25.9 % | 2.70 | 0.34 |
| ff | 1.89 V | -40 °C | 1291 MHz | 417.2 MHz | 26.3 % | 2.51 | 0.34 |
| ff | 1.71 V | 125 °C | 1294 MHz | 562.4 MHz | 14.8 % | 2.62 | 0.36 |
| ff | 1.89 V | 125 °C | 1326 MHz | 582.4 MHz | 14.9 % | 2.57 | 0.35 |

The least margins are the fast line's 839.5 MHz at ss, -40 °C, 1.71 V (4.9 %) and the slow line's 582.4 MHz at ff,
125 °C, 1.89 V (2.9 %). The K_DL ratio, a budget of the three corners, reaches 3.05 at tt, 125 °C, 1.89 V. At ff
and 125 °C the fast line spans 866 to 1294 MHz (1.71 V), so 800 MHz lies below its V_lo there and the slow line
serves it. At ss, -40 °C the floor of the fast line is 819 ps against its 1191 ps at V_hi, close enough that the
floor run at 0.7 of that delay carried no edge, and the lines bench now runs it again at a longer period.

What the mend cost: the pair grows from 4841 to 5699 µm², its row from 12 to 14.6 µm, and each starving bus from 54
to 60 fF of wire with twice the P starving gates. At tt the slowest line's lag rises from 5.29 to 5.52 ns, the edge
limit falls from 1.24 to 1.22 T, and the fast line's current at its lock point falls from 1505 to 1469 µA.

The fast line now locks 800 MHz lower in its band (vctrl 0.94 V at tt), and the loop rows moved with it in the CI
run of commit 7c9b7d9:

- phase_spacing rose from 24.2 to 35.4 ps at tt, both over the 15 ps limit.
- model_agreement at tt rose from 10.7 to 20.1 %, just over its 20 % limit. The model's static error at the new lock
  point is -17.0 ps against the transistors' -6.8 ps.
- power at tt fell from 6.453 to 6.221 mW, pole_fastest at ff rose from 1.87 to 7.59, and the false locks fell from
  18, 18 and 31 to 3, 3 and 14.

The loop keeps lock on both lines at every corner, and every other row met before is met again.
