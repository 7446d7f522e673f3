# dline_pair: attempts on the line current

The selected line draws its current from vreg. Most of it charges the rail nodes once a period, each node carrying
the next inverter's gates, its own drains, the coupling pair, two tap gates and the wire. The rest is the static
current of the starving replicas and control branches, which the control lag sets (line-control-lag). The budget
gives dline_pair 1.10 mW from vreg at 800 MHz (snetapclock architecture, section Budgets), about 730 uA at 1.5 V.

The fast line draws 896 to 906 uA at its 800 MHz lock point (schematic, `lines`, `fast_vreg_current_ua`, scratch
runs b7_*, not kept), and the slow line 682 uA at 600 MHz. At tt the fast line draws 162 uA at its operating point
with vctrl at 1.0 V, and 707, 865 and 1030 uA running at V_lo - 20 mV, VMID and V_hi - 20 mV, each at a period near
its own delay (scratch run band_g0_fast_tt, not kept).

## Attempts on record

All runs are at tt on the fast line. The scratch runs, which were not kept, hold vreg ideal at 1.5 V and average
the current over four periods.

| run | change | current | what it cost |
|---|---|---|---|
| c4_fast_tt, then c9_fast_tt | stage scaled to 0.6 (rail inverters 3 and 1.1 um, starving devices 5 and 3.6 um) | 884 to 695 uA at vctrl 1.0 V, T = 1.35 ns | unstarved delay 622 to 751 ps (c4_floor_tt, c9_floor_tt), 21 % longer |
| c4_fast_tt against c8_fast_tt | dummy tap loads as switching muxes with 8 fF instead of static gates | 884 uA static, 999 uA switching, at vctrl 1.0 V | none, the static dummies stayed |
| lag0_lagc_tt against lagE_lagc_tt | P replica at 0.4 of a starving device with the N replica copied, instead of 0.63 with its own N branch | 817 uA instead of 890 uA at vctrl 1.17 V | settling 4.22 ns instead of 2.19 ns |
| b3_tt, then b4_tt | the same replica change on the bench, the other way | 812 to 904 uA at the 800 MHz lock point | needed for the lag |
| g0_lag_tt against a4_lag_tt and d1_fast_lag_tt | faster control (line-control-lag) | 909 uA, then 921 and 918 uA | 9 to 12 uA more for about 0.4 ns less lag |

c9 has no run at 800 MHz or at ss. At tt its floor of 751 ps against 1108 ps at vctrl 1.26 V leaves a starved share
of 0.32, at the edge of the 0.3 the range needs (design review, case R3), and it was not taken further.

The candidate file c4.spice was written again by a later run of the same name. c4_fast_tt reads the same delays
as c8_fast_tt to the picosecond, so in those runs the two cells differed in the dummy loads only.

## Why the current stays high

The two levers trade against other goals. A smaller stage saves charge but lengthens the unstarved floor, which the
range needs short (dline-unstarved-floor). Less replica current saves about 70 uA but doubles the lag, and every
step toward the 1.25 ns lag goal so far has added current. The static dummies are already in the cell. The miss is
about 175 uA, or 0.26 mW at 1.5 V, and it is open.

## On the drawn pair

The extracted line needed a stronger stage to reach 800 MHz (dline-extracted-speed), and the fast line at its lock
point now draws 1408 uA at tt and about 1500 uA at ss (lines on the extracted pair, scratch runs r5_lines_ext_tt
and lines_head_ss, not kept), about twice the budget. Halving the control's replica current saved 0.17 mW
and doubled the lag (power-extracted-line, attempt a3), so it was not taken. The budget stays open.
