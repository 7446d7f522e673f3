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
(junction areas and estimated wire loads), run as `signoff sim benches/crossings.toml BENCH --corner CORNER`. The
block figures are from the schematic, before the layout, run as `signoff sim benches/blocks/blocks.toml BENCH
--corner CORNER` (see below). Every ngspice run took one thread, and the line and ripple benches run two decks side
by side.


## Lines and supply ripple on the drawn pair

The line pair was redrawn for the range at the cold and hot crossings, and the lines bench now runs at every crossing
of tt, ss and ff with both supplies and both temperatures (`make crossings`). Its figures are in the
line-range-crossings note. On the redrawn pair (commit 2d5e8e4) the ripple bench gave:

| figure | limit or budget | ss -40 °C 1.71 V | ff 125 °C 1.71 V |
|---|---|---|---|
| delay change for 50 mV at 20 MHz, fast and slow line | at most 8 ps | 3.91, 4.45 ps | 2.86 ps (off the window), 1.54 ps |
| vreg ripple, peak to peak | under 5 mV | 1.09 mV | 1.27 mV |
| lowest vdd - vreg at the ripple trough | about 115 mV | 172 mV | 159 mV |
| regulator rejection at 20 MHz | 26 dB | 37.1 dB | 34.3 dB |

At ss, -40 °C both lines find their lock points inside the comparator window. At ff, 125 °C the fast line's band
starts at 866 MHz, so its 800 MHz point lies below V_lo, where the logic leaves it for the slow line, and the bench's
2.86 ps for the fast line is read off the window (row crossing_range). The two crossings that take the passives
against the transistors (ss, 125 °C with low R and C, ff, -40 °C, 1.89 V with high R and C) met every row the main
corners met on the pair before it was redrawn, and the ripple bench has not been run there on the redrawn pair.

## Block benches

Every figure in this table is from the schematic, before the layout. The blocks in it have not changed since these
runs. Note that aflc_kick, dline_inbuf, edge_div_run and lock_sampler_window drive their block through the line's
schematic and the phase buffer of that time, whose input NMOS has since grown from 0.42 to 1.68 µm. The runs were
scratch runs and were not kept.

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

**bias_dc reads a false operating point at ff, -40 °C, 1.89 V with high R.** Its DC solution has 0.72 µA in the
bias unit and vref at 841 mV, and the supply sweep ends on another at 1.89 V (vref change
-448 mV, `bias_dc_ff_n40C_1v89_high_rc`). A scratch deck of the same corner, not kept, shows the source node of
the PTAT resistor at 507 kV in that solution, and single sweep points at 1.62 and 1.89 V jumping to 0.16 and 0.31 V
between correct neighbours. This is the xhigh_po model turning negative at hundreds
of volts (bias-reference-slope), now at the source node, which has no clamp. The circuit itself starts. In a
transient it reaches 1302 mV from a supply ramp and from enable (`bias_startup_ff_n40C_1v89_high_rc`), and ldo_dc
reads vref at 1302.5 mV. The source node now has the same small reverse-biased junction to vss as the emitter, and
bias_dc reads 1302.5 mV at this crossing with tt, ss and ff unchanged (bias-ptat-node-clamp). The table above
keeps the figures of the run before the clamp. The main ff corner
(low R) reads 1308.7 mV (`bias_dc_ff_n40C_1v89`).

**pfd_transfer misses the arming case at ss, -40 °C.** At a line delay of 0.4T (fb 750 ps early, clk4 250 ps ahead of
fb) the PFD gives UP for 666 ps and DN for 144 ps, the wrong pairing, so the first fb edge arrives before the arming
has been released (`pfd_transfer` at ss_n40C_1v71, twice with the same figures). This is the fault of pfd-arming-release again, at a colder corner.
Every point of the transfer curve keeps its sign. In the loop the PFD arms only in the window, where CLK4 leads CLK8
by at least T/3 (417 ps at 800 MHz), so this case is outside normal operation, but the bench's row stands as missed.

The lock window W follows the ratio of an xhigh_po RC to an inverter delay (lock_sampler-window-width), so it
spreads most when the passives go against the transistors. It is 24.5 ps at ss with low RC and 52.1 ps at ff with
high RC, against 36.5 to 41.5 ps at the main corners (`lock_sampler_window` at the corners). No block fails
on it, but a narrow W leaves little room over the static phase error budget of 20 ps.

At ff, -40 °C with high RC the dead-line case of edge_div_run (slow line, vctrl = 0 V, 800 MHz) still carries 40
obs8 edges, so at this crossing the bench checks only that edge_div counts them (2 toggles).

## Not run

- dline_sweep at any crossing. The tuning curves of the drawn pair are at the main corners
  (`make tuning`, `doc/plots/tuning_curves.png`).
- The block benches on the drawn pair. aflc_kick, dline_inbuf, edge_div_run and lock_sampler_window still drive
  their block through the schematic line.
- The control lag, line current and edge limit of the fast line at ff, 125 °C, whose 800 MHz point lies below V_lo.
- The longer benches of the blocks: bias_startup, ldo_step, ldo_ripple, vcmp_thresholds, aflc_regions and
  cpump_static were run as well, while cpump_current, dline_probe and dline_duty were not.
- loop, model, agreement, spacing and jitter at the crossings, and the ripple bench at the two crossings with the
  passives against the transistors on the redrawn pair.
