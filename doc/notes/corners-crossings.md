# corners: the block, line and ripple benches at the crossings

Before the corners count as closed, each block's shortest bench runs once, outside CI, at the crossings of the
process, supply and temperature ranges. We ran four crossings. The line and ripple benches take them from
`benches/crossings.toml`, which puts Magic's extraction of the drawn line pair (`build/gds/dline_pair.gds`) in place
of its schematic as sign-off does, and the block benches take them from `benches/blocks/blocks.toml`.

| corner | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_n40C_1v71 | ss | 1.71 V | -40 °C | high |
| ff_125C_1v71 | ff | 1.71 V | 125 °C | low |
| ss_125C_1v71_low_rc | ss | 1.71 V | 125 °C | low |
| ff_n40C_1v89_high_rc | ff | 1.89 V | -40 °C | high |

The line and ripple figures are from the extracted pair, with bias, ldo, vcmp, inbuf and phase_buf as schematics
(junction areas and estimated wire loads). Their runs are in `/work/runs/s5/cross/`, named `BENCH_CORNER`. The
block figures are from the schematic, before the layout, with their runs in `/work/runs/cross2/` (see below). Every
ngspice run took one thread, and the line and ripple benches run two decks side by side.

## Lines and supply ripple on the drawn pair

| figure | limit or budget | ss -40 °C | ff 125 °C 1.71 V | ss 125 °C low RC | ff -40 °C 1.89 V high RC |
|---|---|---|---|---|---|
| fast line at V_hi (range_high) | at least 800 MHz, budget 826 MHz | **593 MHz** | 1158 MHz | 840 MHz | 953 MHz |
| slow line at V_lo (range_low) | at most 600 MHz, budget 586 MHz | 329 MHz | **686 MHz** | 478 MHz | 542 MHz |
| line overlap | at least 8 % | 17.4 % | 11.1 % | 12.4 % | 18.6 % |
| K_DL(V_lo)/K_DL(V_hi), worse line | at most 3 | 2.30 | 2.29 | 2.16 | 2.72 |
| starved share, worse line | at least 0.3 | 0.43 | 0.35 | 0.33 | 0.43 |
| edge limit D/T, 45 and 55 % duty | at least 1.4 | 1.18 | 1.04 | 1.22 | 1.18 |
| control lag to 10 %, worse line | at most 1.25 ns | no figure (slow line 3.62 ns) | no figure | 5.62 ns | 4.27 ns |
| rail rise and fall mismatch, worse line | at most 2 % | 17.1 % | 21.8 % | 15.8 % | 8.2 % |
| line current from vreg at lock, larger line | at most 730 µA | no figure (slow line 1096 µA) | no figure | 1512 µA | 1510 µA |
| vreg (lines) | 1.5 V within 3 % | 1.487 V | 1.501 V | 1.492 V | 1.511 V |
| delay change for 50 mV at 20 MHz (supply_ripple) | at most 8 ps | no lock point | no lock point | 4.65 ps | 4.66 ps |
| lowest vdd - vreg at the ripple trough | about 115 mV | 172 mV | 159 mV | 167 mV | 327 mV |
| vreg ripple, peak to peak | under 5 mV | 1.11 mV | 1.32 mV | 1.29 mV | 1.39 mV |
| regulator rejection at 20 MHz | 26 dB | 37.3 dB | 34.1 dB | 34.8 dB | 41.3 dB |

The runs are `lines_CORNER` and `ripple_CORNER`. At ss, -40 °C and ff, 125 °C the lines bench stops before it
reports (see below), so the line figures there are from `lines_scratch_CORNER`. That is a copy of the bench
(`/work/runs/s5/cross/scratch/lines_guess.py`) which differs only where the bench stopped. Its first pass at ss, -40 °C starts from longer
periods (1.5 instead of 1.15 ns for the fast line at V_hi), and a lag it cannot read is left out instead of ending
the run.

Both crossings that take the passives against the transistors meet every row that the main corners meet. The edge
limit, the control lag, the rise and fall mismatch and the line current are missed at the main corners as well, as
the same benches on the drawn pair show (CI run /work/runs/ci4):

| figure | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| edge limit D/T | 1.24 | 1.22 | 1.17 |
| control lag, worse line | 5.29 ns | 5.61 ns | 4.65 ns |
| rail rise and fall mismatch, worse line | 1.67 % | 16.0 % | 8.4 % |
| line current from vreg, larger line | 1505 µA | 1508 µA | 1517 µA |
| delay change (supply_ripple) | 4.83 ps | 5.51 ps | 3.18 ps |

At the crossings the edge limit is lowest and the mismatch largest at ff, 125 °C (1.04 for the fast line at its
800 MHz lock point, 21.8 % for the slow line).

The schematic line, with the phase buffer of that time, gave the figures below (`/work/runs/cross2/lines_CORNER`
and `ripple_CORNER`). On the drawn pair the fast line is slower at V_hi at ss, -40 °C and the slow line faster at
V_lo at ff, 125 °C, so both range misses have grown.

| figure on the schematic | ss -40 °C | ff 125 °C 1.71 V | ss 125 °C low RC | ff -40 °C 1.89 V high RC |
|---|---|---|---|---|
| fast line at V_hi (range_high) | **649 MHz** | 1165 MHz | 881 MHz | 1086 MHz |
| slow line at V_lo (range_low) | 312 MHz | **624 MHz** | 415 MHz | 537 MHz |
| line overlap | 19.8 % | 11.1 % | 13.6 % | 19.2 % |
| K_DL ratio, worse line | 2.66 | 2.17 | 2.59 | 2.99 |
| starved share, worse line | 0.52 | 0.46 | 0.44 | 0.49 |
| delay change (supply_ripple) | no figure | 1.49 ps | 1.71 ps | 2.44 ps |

## Block benches

Every figure in this table is from the schematic, before the layout. The blocks in it have not changed since these
runs. Note that aflc_kick, dline_inbuf, edge_div_run and lock_sampler_window drive their block through the line's
schematic and the phase buffer of that time, whose input NMOS has since grown from 0.42 to 1.68 µm. A run named
`BENCH_CORNER` is in `/work/runs/cross2/`, and the ss_n40C_1v71 runs of bias_dc, ldo_dc, ldo_step, vcmp_thresholds,
div8_run, aflc_regions, cpump_static and lock_sampler_window are in `/work/runs/cross/` under the same names.

| block | bench | figure | limit or budget | ss -40 °C | ff 125 °C 1.71 V | ss 125 °C low RC | ff -40 °C 1.89 V high RC |
|---|---|---|---|---|---|---|---|
| bias | bias_dc | vref | | 1281.6 mV | 1293.4 mV | 1285.9 mV | **841.0 mV** |
| bias | bias_dc | bias unit current | 10 µA | 7.20 µA | 15.90 µA | 15.68 µA | **0.72 µA** |
| bias | bias_dc | power | 0.10 mW at tt | 43 µW | 95 µW | 93 µW | 6 µW |
| bias | bias_startup | vref after enable, settled to 2 % | | 1281.0 mV, 2.75 µs | 1293.4 mV, 1.56 µs | 1285.9 mV, 1.98 µs | 1302.4 mV, 1.98 µs |
| ldo | ldo_dc | vreg | 1.5 V within 3 % | 1486.7 mV | 1500.6 mV | 1491.8 mV | 1510.8 mV |
| ldo | ldo_dc | vdd - vreg, vdd 50 mV low | about 115 mV | 173 mV | 160 mV | 168 mV | 329 mV |
| ldo | ldo_ripple | vreg ripple, peak to peak | under 5 mV | 1.00 mV | 0.91 mV | 0.78 mV | 0.73 mV |
| ldo | ldo_step | dip when a line resumes | under 50 mV | 35.1 mV | 41.9 mV | 43.6 mV | 32.9 mV |
| ldo | ldo_step | back within 5 mV after it | 300 ns | 207 ns | 159 ns | 152 ns | 208 ns |
| ldo | ldo_step | step of a line switch | under 20 mV | 5.2 mV | 6.0 mV | 6.2 mV | 4.9 mV |
| vcmp | vcmp_vmid | vmid within 10 mV, from 0 V | | 30.5 ns | 24.5 ns | 27.0 ns | 22.8 ns |
| vcmp | vcmp_thresholds | cmp_hi trip, cmp_lo trip | about 1.26 V, 0.78 V | 1247, 776 mV | 1258, 787 mV | 1257, 775 mV | 1267, 790 mV |
| vcmp | vcmp_thresholds | hysteresis, hi and lo | about 20 mV | 16.4, 17.3 mV | 11.9, 12.1 mV | 25.9, 26.4 mV | 14.7, 15.2 mV |
| pfd | pfd_transfer | reset pulse | | 162 ps | 125 ps | 162 ps | 87 ps |
| pfd | pfd_transfer | UP - DN at zero offset | 4 ps for the PFD paths | 2.41 ps | 1.41 ps | 1.66 ps | 2.15 ps |
| pfd | pfd_transfer | points with the wrong sign | 0 | **1** | 0 | 0 | 0 |
| pfd | pfd_transfer | power at 800 MHz | 0.25 mW at tt | 0.29 mW | 0.32 mW | 0.31 mW | 0.36 mW |
| cpump | cpump_loop | vctrl per cycle at +50 and -50 ps, code 0 | sign only | 2.61, -3.80 mV | 2.41, -3.43 mV | 3.16, -3.86 mV | 2.73, -2.63 mV |
| cpump | cpump_static | static phase error of PFD and pump, worst point | 12 ps (PFD 4, pump 5, charge sharing 3) | 2.9 ps | 11.0 ps | 6.8 ps | 4.7 ps |
| aflc | aflc_kick | kick width (7T/8 is 1094 ps) | | 1058 ps | 1069 ps | 1079 ps | 1064 ps |
| aflc | aflc_kick | kick closed by the watchdog | at most 2T (2500 ps) | 1681 ps | 1614 ps | 1685 ps | 1612 ps |
| aflc | aflc_regions | region decode misses | 0 | 0 of 23 | 0 of 23 | 0 of 23 | 0 of 23 |
| lock_sampler | lock_sampler_window | lock window W | about 40 ps | 47.0 ps | 35.7 ps | **24.5 ps** | 52.1 ps |
| lock_sampler | lock_sampler_window | late7 and late3 thresholds | 8T/7 = 1.143T, 4T/3 = 1.333T | 1.145T, 1.325T | 1.149T, 1.326T | 1.147T, 1.325T | 1.147T, 1.328T |
| lock_sampler | lock_sampler_window | power, aflc and sampler | 0.20 and 0.20 mW at tt | 75, 122 µW | 134, 139 µW | 87, 133 µW | 95, 153 µW |
| div8 | div8_run | division and power at 800 MHz | 8, 0.05 mW at tt | 8, 40 µW | 8, 42 µW | 8, 42 µW | 8, 49 µW |
| edge_div | edge_div_run | obs8 edges per toggle, power | 16, 0.03 mW at tt | 16, 25 µW | 16, 26 µW | 16, 26 µW | 16, 30 µW |
| inbuf | dline_inbuf | ref to refb skew at the rising edge | | -17.9 ps | 1.6 ps | -7.3 ps | -4.1 ps |
| inbuf | dline_inbuf | delay, ref_in to ref | | 247 ps | 193 ps | 262 ps | 156 ps |

At tt the input buffer's skew is -7.6 ps and its delay 200 ps (`dline_inbuf_tt`), so the skew grows to -17.9 ps at
ss, -40 °C. No budget names it.
The worst static phase error of PFD and pump is at code 0 and vctrl = 1.26 V at every corner (9.9 ps at tt), and it
reaches 11.0 ps at ff, 125 °C.

## What stops working

**The fast line does not reach 800 MHz at ss, -40 °C.** On the drawn pair its delay at V_hi (1.249 V) is 1687 ps
(593 MHz), so range_high is missed by 26 % (`lines_scratch_ss_n40C_1v71`). The slow line's top is 2009 ps
(498 MHz), so neither line reaches its own end of the band there. The fast line covers 424 to 593 MHz and the slow
line 329 to 498 MHz, and the loop covers the band only up to about 590 MHz. Against ss, 125 °C (1199 ps, CI run
/work/runs/ci4) the unstarved floor rises from 803 to 956 ps and the starved part at V_hi from 396 to 731 ps, so
most of the loss is in the control current, as it was on the schematic. The likely cause is that the kit's
thresholds are highest at ss and -40 °C, where the control NMOS at V_hi and the starving replicas on the 1.49 V vreg
have the least overdrive. The line was sized at ss, 125 °C, which the budgets took as the slow end, and drawn with
about 4 % over 800 MHz there. A mend would have to make the fast line a quarter faster at this crossing without
moving the main corners, so none was tried.

**The lines bench stops at ss, -40 °C.** Its first pass runs three periods at a guessed period, 1.15 ns for the
fast line at V_hi. The line takes 1.6 ns there, so the falling edge is still at CLK7 when the run ends ("no complete
edge through the taps", `lines_ss_n40C_1v71`). The copy with longer first periods reads every figure but the fast
line's lag and current, whose 800 MHz lock point lies at vctrl = 1.85 V, far beyond the curve.

**The ripple bench finds no lock point at ss, -40 °C.** Both pilots end at the top of the bench's vctrl range
(1.35 V), the fast line 340 ps longer than 1.25 ns and the slow line 221 ps longer than 1.67 ns
(`ripple_ss_n40C_1v71`). The bench now reads its figures there instead of failing, but its 11.75 ps (fast line)
and 3.28 ps (slow line) are delay changes off lock and do not judge supply_ripple. This follows from the range fault.

**The slow line is too fast for 600 MHz at ff, 125 °C and 1.71 V.** At V_lo (0.786 V) its delay is 1458 ps
(686 MHz), against 1667 ps for 600 MHz and the budget's 1706 ps, and even at vctrl = 0 it is only 1682 ps
(595 MHz), so range_low is missed (`lines_scratch_ff_125C_1v71`). The loop covers the band only from about 690 MHz
up there. Against ff, -40 °C and 1.89 V (CI run /work/runs/ci4) the unstarved floor hardly moves (561 against
596 ps), while the starved part falls from 1212 to 897 ps at V_lo and from 1364 to 1121 ps at vctrl = 0, where the
fixed share flows alone. On the schematic the starved part at V_lo fell from 838 to 722 ps. The likely cause is
that at ff the control NMOS has its lowest threshold, so V_lo sits below its zero temperature coefficient point
and its current rises with temperature. The fixed share, which the slow line's 1.5 µm device sets (widened from
1.26 µm for the K_DL ratio, ldo-line-current), then leaves no more than 1682 ps at the foot of the curve. The budgets
took ff at -40 °C as the fast end. The fast line's 800 MHz lock point is at vctrl = 0.35 V, far below V_lo, so the
logic would leave it for the slow line, which locks 800 MHz between VMID (1239 ps) and V_hi (1036 ps). A mend needs
the slow line about 14 % slower at V_lo at this crossing, which moves the main corners, so none was tried.

**The lines bench stops at ff, 125 °C as well**, while it reads the control lag. It steps vctrl by 50 mV at each
line's lock point, here 0.35 V (fast) and 0.05 V (slow), on the flat foot of the curves. The delay then moves by
about 6 ps while the bias is still drifting by 60 to 90 ps from the start, so no settling is found ("the delay has not
settled by the end of the run", `lines_ff_125C_1v71`). The copy that leaves an unread lag out gives every other
figure. The ripple bench's pilots end at the bottom of its range (0.65 V) with both lines shorter than their periods
(`ripple_ff_125C_1v71`), so its 2.98 ps there is off lock too.

**bias_dc reads a false operating point at ff, -40 °C, 1.89 V with high R.** Its DC solution has 0.72 µA in the
bias unit and vref at 841 mV, and the supply sweep ends on another at 1.89 V (vref change
-448 mV, `bias_dc_ff_n40C_1v89_high_rc`). A scratch deck of the same corner shows the source node of the PTAT
resistor at 507 kV in that solution, and single sweep points at 1.62 and 1.89 V jumping to 0.16 and 0.31 V between
correct neighbours (`/work/runs/cross2/scratch/bias_state`). This is the xhigh_po model turning negative at hundreds
of volts (bias-reference-slope), now at the source node, which has no clamp. The circuit itself starts. In a
transient it reaches 1302 mV from a supply ramp and from enable (`bias_startup_ff_n40C_1v89_high_rc`), and ldo_dc
reads vref at 1302.5 mV. The source node now has the same small reverse-biased junction to vss as the emitter, and
bias_dc reads 1302.5 mV at this crossing with tt, ss and ff unchanged (bias-ptat-node-clamp). The table above
keeps the figures of the run before the clamp. The main ff corner
(low R) reads 1308.7 mV (`bias_dc_ff_n40C_1v89`).

**pfd_transfer misses the arming case at ss, -40 °C.** At a line delay of 0.4T (fb 750 ps early, clk4 250 ps ahead of
fb) the PFD gives UP for 666 ps and DN for 144 ps, the wrong pairing, so the first fb edge arrives before the arming
has been released (`pfd_transfer_ss_n40C_1v71`, and again with the same figures in
`/work/runs/s5/cross/pfd_transfer_ss_n40C_1v71`). This is the fault of pfd-arming-release again, at a colder corner.
Every point of the transfer curve keeps its sign. In the loop the PFD arms only in the window, where CLK4 leads CLK8
by at least T/3 (417 ps at 800 MHz), so this case is outside normal operation, but the bench's row stands as missed.

The lock window W follows the ratio of an xhigh_po RC to an inverter delay (lock_sampler-window-width), so it
spreads most when the passives go against the transistors. It is 24.5 ps at ss with low RC and 52.1 ps at ff with
high RC, against 36.5 to 41.5 ps at the main corners (`/work/runs/sheet/lock_sampler_window_*`). No block fails
on it, but a narrow W leaves little room over the static phase error budget of 20 ps.

At ff, -40 °C with high RC the dead-line case of edge_div_run (slow line, vctrl = 0 V, 800 MHz) still carries 40
obs8 edges, so at this crossing the bench checks only that edge_div counts them (2 toggles).

## Not run

- dline_sweep at any crossing. The tuning curves of the drawn pair are at the main corners
  (`/work/runs/s5/cross/tuning/CORNER`, `doc/plots/tuning_curves.png`).
- The block benches on the drawn pair. aflc_kick, dline_inbuf, edge_div_run and lock_sampler_window still drive
  their block through the schematic line.
- The control lag and line current at ss, -40 °C (fast line) and ff, 125 °C (both lines), which have no lock point
  inside their curves.
- The longer benches of the blocks: bias_startup, ldo_step, ldo_ripple, vcmp_thresholds, aflc_regions and
  cpump_static were run as well, while cpump_current, dline_probe and dline_duty were not.
- loop, model, agreement, spacing and jitter at the crossings.
