# dline_pair and phase_buf: phase spacing under mismatch

The `spacing` bench searches vctrl until CLK8 - CLK0 = T at 800 MHz and reads every adjacent spacing against T/8,
with 20 fF on each phase, on 20 fixed-seed mismatch samples at tt. The specification allows 15 ps (8 ps as a
stretch goal). Each sample is also run with the mismatch switched off, which splits the error into a systematic
part and a random part (the largest change that the mismatch makes to one spacing).

With minimum-size tap multiplexers and phase_buf inputs, the schematic gave 24.8 to 54.5 ps on six samples,
almost all of it random. The phase_buf change below and the multiplexer sizes of d4ee6b8 bring the drawn pair to
7.8 to 28.4 ps on 20 samples, so the limit is still missed. The random part of a spacing is now about 9.5 ps rms,
made of 8.0 ps from the multiplexers, 4.7 ps from the line and 2.9 ps from phase_buf.

## Cause

The kit's NMOS mismatch model has a small-device factor on top of the area law. The threshold spread of an
`nfet_01v8` is 55 mV at 0.42/0.15 um, 24 mV at 0.84/0.15 and 11 mV at 2/0.15. A PMOS at 0.42/0.15 spreads by 23 mV
and an hvt PMOS by 22 mV. Every NMOS in the multiplexers and the phase_buf input was 0.42/0.15.

A rising CLK edge passes through these devices:

- The two rail nodes of the tap rise, each in about 220 ps (10 to 90 %, tt).
- fast_b falls while the early gate's NMOS stack fights the late gate's PMOS. It crosses mid-swing just as the
  late rail node reaches 0.45 V, where the late NMOS turns on, so that NMOS moves the edge by about its offset over
  the rail's slope of 7.5 mV/ps.
- The tap rises through XMPo in about 200 ps.
- The phase_buf input stage (N 0.42 against an hvt P 0.84) switched with the tap at 1.2 to 1.35 V, in the slow
  top of the tap's rise (about 3 mV/ps). This stage alone put up to 42 ps on a spacing.

We found the shares by keeping the mismatch on one group of devices at a time. The kit's device subcircuits were
copied under new names with the mismatch term multiplied by zero, so every device still draws its random number
and the other devices keep their values in each sample. The table gives the rms of the 48 random parts of six
samples (schematic, tt, scratch runs not kept).

| devices with mismatch | present sizes | after the phase_buf change and d4ee6b8 sizes (a6) |
|---|---|---|
| all | 19.8 ps | 8.3 ps |
| phase_buf clock input NMOS | 18.3 ps | 2.0 ps (a2) |
| multiplexer rail NMOS | 13.3 ps (rail N and P) | 4.4 ps |
| multiplexer output PMOS (XMPo) | 6.5 ps | 3.3 ps (a2) |
| multiplexer select NMOS | 3.2 ps | |
| line, all | 4.6 ps | 4.9 ps |
| line starving devices | | 4.9 ps |
| line rail inverters, cross coupling, control | | 1.4, 1.1, 1.2 ps |
| phase_buf output inverter | 1.5 ps | |
| bias, ldo, inbuf | 0.4 ps | |

## Attempts

All on the schematic pair of aed1cfd at tt, six samples unless noted. Widths in um at L = 0.15 um unless a length is
given. "rms" is the rms random part of a spacing.

| run | change | error | systematic | rms |
|---|---|---|---|---|
| e_all | none | 25.0 to 50.3 ps | 6.0 ps | 19.8 ps |
| a1 | phase_buf clock input N 1.68 (20 samples) | 14.8 to 36.6 ps | 6.5 ps | 15.5 ps |
| a2 | a1, XMPo 1.68 | 16.7 to 31.2 ps | 6.6 ps | 14.9 ps |
| a3 | a2, select N 1.26 | 19.6 to 34.5 ps | 11.3 ps | 15.6 ps |
| a5 | a3, rail N 0.84 | 17.9 to 31.6 ps | 19.3 ps | 11.6 ps |
| a6 | a2, rail N 0.84, select N 0.42/0.5 | 9.1 to 17.9 ps | 4.3 ps | 8.3 ps |
| s_m3 | clock input N 2.52, XMPo 2.52, rail N 0.64, select N 0.42/0.5 | 10.2 to 20.4 ps | 2.5 ps | 9.2 ps |
| s_m4 | as s_m3 with rail N 1.26 | 7.9 to 17.0 ps | 3.7 to 4.9 ps | 6.9 ps |
| a9 | clock and observer input N 2.52, XMPo 2.52, rail N 0.84, select N 0.42/0.5 | 8.2 to 17.2 ps | 4.8 ps | 8.3 ps |
| a12 | clock input N 1.68, XMPo 2.52, rail N 0.84, select N 0.42/0.5 (20 samples) | 7.8 to 21.9 ps | 2.4 ps | 7.8 ps |
| a11 | a12, XMNo 1.68 | 9.6 to 16.5 ps | 5.4 ps | 8.1 ps |

A stronger NMOS stack (a3, a5) moves the point where fast_b crosses between the early and the late rail node. The
taps then no longer average the offset between rail a and rail b, and the nominal pattern alternates (a5: +17.0,
-19.3, +16.7, -12.4 ps). A longer select NMOS takes the stack back to the midpoint, and it carries no rail load.

## Fix

- phase_buf: the clock input NMOS is 1.68/0.15 um. Its threshold spread falls to 13 mV, and against the hvt PMOS
  the stage now trips low on the tap's rise. The observer buffers are unchanged (a9 shows that the same change there
  costs the clock phases a little, through the slower tap).
- dline_mux (d4ee6b8): rail NMOS 0.84 um with the dummies to match, select NMOS 0.42/0.5 um, XMPo 1.68 um.

The rail NMOS is the only change that loads the line. With the pair bench at ss_125C_1v71 on the schematic of
aed1cfd, the fast line at V_hi took 1006 ps with 0.42 um, 1039 ps with 0.64, 1075 ps with 0.84 and 1129 ps with
1.26 um (runs pair_ss_p0, p_n64, p_n84, p_n126). Beyond 0.84 um the gain is small (s_m4 against a12), because the
starving devices dominate.

## Drawn pair

With the extracted pair of d4ee6b8 and the phase_buf change, 20 samples give 7.8 to 28.4 ps (13 of 20 above
15 ps), systematic 7.0 ps and rms 9.6 ps (main_t20). On the same six seeds the old phase_buf input gives 9.9 to
63.3 ps and rms 21.4 ps on the drawn pair (x_oldbuf), against 10.6 to 24.1 ps and 9.3 ps with the change.

The slower drawn rails move the midpoint, and the nominal pattern alternates by 2.4 to 7.0 ps at tt. We changed
the select NMOS in scratch copies of the extracted netlist (systematic part, no mismatch):

| select NMOS | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| 0.42/0.5 (drawn) | 7.0 ps | 5.3 ps | 4.5 ps |
| 0.84/0.5 | 2.3 ps | 3.4 ps | 14.1 ps |
| 0.84/0.7 | 3.2 ps | 4.3 ps | 10.1 ps |
| 0.84/1.0 | 6.5 ps | 5.1 ps | 3.0 ps |

The midpoint moves with the corner, because at ff and -40 C the NMOS stack is stronger against the PMOS. A
shorter select that centres tt (0.84/0.5: 8.6 to 21.1 ps on 20 samples, run xr20) leaves 14.1 ps at ff, so the
drawn 0.42/0.5 stays. A select of 0.84/1.0 has the same W/L with four times the area and takes every corner a
little lower, but its six samples (8.2 to 23.6 ps, rms 9.5 ps) show that the select's own spread no longer matters.

On the drawn pair the multiplexers carry the largest share, because the rail nodes rise more slowly. We kept the
mismatch on one part at a time (six samples, extracted devices classed by their nets):

| part with mismatch | error | rms | run |
|---|---|---|---|
| line | 5.3 to 16.0 ps | 4.7 ps | xv_line |
| multiplexers | 6.0 to 19.7 ps | 8.0 ps | xv_mux |
| phase_buf | 7.8 to 12.2 ps | 2.9 ps | xv_buf |

A rail NMOS of 1.26 um in the extracted netlist takes the six samples from 10.6 to 24.1 ps (rms 9.3 ps) to 8.0 to
22.1 ps (rms 8.0 ps, run x_r126). It costs 2.6 % of line delay: the pair bench at ss_125C_1v71 gives 843.8 MHz as
drawn and 822.6 MHz with 1.26 um (pair_ss_x_l050, pair_ss_x_r126), against at least 800 MHz.

The CI run of commit 0abeae7 (the same cells) gives 7.8 to 28.4 ps on its 20 samples, 13 above
15 ps, with 7.0 to 7.1 ps systematic and 8.5 to 23.2 ps random. The row stays open: what is left is the spread of
the line's short starving devices and of the tap gates, which the range cannot afford to lengthen.

With the fixed share of the control current widened for the K_DL ratio (2.2 and 1.5 um, ldo-line-current), the CI
run of commit 4184216 gives 8.8 to 24.2 ps on the same 20 seeds, 15 above 15 ps, with 7.0 ps
systematic and up to 23.3 ps random. The worst sample fell by 4.2 ps and more samples lie just above 15 ps; the
widths were not chosen for the spacing, and the row stays open on the same cause.

## Side effects

- Duty at tt, nominal: the clock input change moves CLK from 50 to 57 % high. The multiplexer sizes move the taps
  and the observer outputs from 53 and 51 % to about 59 and 60 %, because XMPo is now stronger than the XMNo stack.
  XMNo at 1.68 um takes them back to 56 and 55 % but adds 3 ps of systematic error (a11).
- Supply: the clock input change adds about 13 uA from vdd at tt (about 24 uW). The taps draw 20 uA more from
  vreg, and the buffers' own crossover current falls.
- Under mismatch the drawn line at tt needs vctrl from 0.87 to 1.55 V at 800 MHz, against 1.09 V without it. Four of
  the 20 samples lock above V_hi. No row judges the line's range with mismatch yet.
