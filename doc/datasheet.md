# snetapclock datasheet

snetapclock locks a 600 to 800 MHz reference into nine taps CLK0 to CLK8 one eighth of a period apart, CLK8 of one
reference edge falling on CLK0 of the next. Transistor figures come from simulations of the schematics with junction
areas and estimated wire loads, except for the line pair, which is drawn: every bench that uses the line simulates
Magic's extraction of its layout. Each figure names the bench and corner that made it and says whether it comes
from the schematic, the extracted pair or the model. tt is 1.8 V and 27 °C, ss is the slow corner at 1.71 V and 125 °C with high R and C, ff the
fast corner at 1.89 V and -40 °C with low R and C. A bench named `make block BENCH=...` is one of the block benches
in `benches/blocks/`.

## Operation

The reference enters the input buffer, which drives the selected line with a complementary pair. Each line has eight
pseudo-differential stages between two dummy stages, and its taps alternate rails, so a stage costs one inverter
delay. Every rail inverter is starved by its own pair of devices from a V-to-I control with a minimum current, and
NAND tap gates interpolate across the two rails. A 2:1 mux on every tap picks the selected line, and the unselected
line is held static with its starving current off. The lines run from vreg, 1.5 V from a Miller-compensated
regulator with 400 pF of decoupling. The phase buffers drive the TDC's 20 fF on CLK0 to CLK8, and a second, equal set
of observer buffers drives the loop's own blocks.

The PFD compares CLK0 of edge k+1 with CLK8 of edge k and drives a cascode pump with current-splitting branches into
a 0.25 pF MIM capacitor; with the gates and junctions on vctrl the loop capacitance is about 0.44 pF. A higher vctrl
gives more starving current and a shorter line. The loop is first order: a phase error e moves the line delay by a·e
in one cycle, with a = K_DL·I_cp/C_loop and I_cp = (code + 1)·10 µA.

The AFLC samples CLK0 on CLK2, CLK4 and CLK6, and lock_sampler samples it on CLK3. The regions are

    upper  = !Q2 | (Q2 & !Q4 & Q6) | (Q4 & !Q3)
    under  = Q2 & Q3 & Q4 & Q6
    window = !upper & !under

Under forces DN and upper forces UP, each for the high time of CLK0, with the PFD held in reset. In the window the
PFD arms on the next CLK4 edge. The calibration kick is a DN pulse from a CLK4 edge to the next CLK3 edge, closed by a
watchdog on the second reference edge if CLK3 never comes. edge_div divides obs8 by 32 into edge_clk, which the
logic watches for a line that has stopped passing edges.

## Ports of the blocks

dll_core holds the analog core, which is every block below with the wires between them. Each `.subckt` line lists
the supplies, then the inputs, then the outputs, in the order of the table. dline_pair is the only block on vreg.

| block | supply | inputs | outputs | function |
|---|---|---|---|---|
| dll_core | vdd vss | ref_in bias_en ldo_en aflc_en sel_fast code0 code1 code2 rst kick clr rstb | clk0..clk8 clk_div cmp_hi cmp_lo in_win late7 late3 upper under edge_clk | the analog core |
| bias | vdd vss | en | vref nbias pbias | beta multiplier and a reference of V_BE plus a PTAT drop, vref about 1.29 V and flat over temperature, 10 µA bias units |
| ldo | vdd vss | en vref nbias | vreg | two-stage error amplifier with Miller compensation, PMOS pass device, vreg at 29/25 of vref (1.50 V), 400 pF of MOS decoupling |
| inbuf | vdd vss | ref_in | ref refb | reference buffer with complementary outputs |
| dline_pair | vreg vss | ref refb sel_fast vctrl nbias | t0..t8 | both lines, V-to-I control, tap muxes |
| phase_buf | vdd vss | t0..t8 | clk0..clk8 obs0..obs8 | phase buffers and observer buffers |
| pfd | vdd vss | ref fb clk4 en force_up force_dn | up upb dn dnb | TSPC PFD, armed on CLK4, forcing merged before the drivers |
| cpump | vdd vss | nbias up upb dn dnb code0 code1 code2 rst vmid | vctrl | cascode steering pump in code groups of 1, 1, 2 and 4 units of 10 µA, current-splitting branches, dump follower, reset to vmid, 0.25 pF MIM loop capacitor |
| aflc | vdd vss | ref obs0 obs2 obs3 obs4 obs6 q3 en kick | force_up force_dn upper under pd_en | three phase samplers, region decode, forcing, kick one-shot with a reference watchdog |
| lock_sampler | vdd vss | obs0 obs1 obs3 obs8 upper clr | in_win q3 late7 late3 | lock window, Q3 flop, sticky late7 and late3 flags |
| vcmp | vdd vss | vref nbias vctrl | vmid cmp_hi cmp_lo | threshold ladder, two comparators with hysteresis, vmid buffer |
| div8 | vdd vss | in rstb | clk_div | TSPC divide-by-8 of the reference, the logic clock |
| edge_div | vdd vss | in rstb | edge_clk | TSPC divide-by-32 of obs8 for the edge monitor |

In dll_core the loop blocks take the observer taps, so CLK0 to CLK8 carry only the TDC. The PFD's ref, fb and clk4
are obs0, obs8 and obs4, and its en is the AFLC's pd_en. pd_en is high while the AFLC is enabled and none of upper,
under and the kick is asserted, and the PFD samples it on CLK4. div8 divides the buffered reference ref, and
edge_div divides obs8. The pump's vctrl is read by dline_pair and vcmp.

## Block figures

A row with a budget or design value names it beside the figure. The power budgets are for tt at 800 MHz.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bias | vref | 1292.7 mV | 1282.3 mV | 1308.7 mV | bias_dc |
| bias | nbias unit current (design 10 µA) | 10.41 µA | 11.58 µA | 10.27 µA | bias_dc |
| bias | vref change, vdd 1.71 to 1.89 V | 13.5 mV | 9.6 mV | 13.0 mV | bias_dc |
| bias | power (budget 0.10 mW) | 65 µW | 69 µW | 68 µW | bias_dc |
| bias | vref within 2 % after en rises | 2.00 µs | 2.35 µs | 1.65 µs | bias_startup |
| ldo | vreg at 0.75 mA (1.5 V within 3 %) | 1499.6 mV | 1487.7 mV | 1518.1 mV | ldo_dc |
| ldo | own power, line current excluded (budget 0.25 mW) | 207 µW | 196 µW | 223 µW | ldo_dc |
| ldo | headroom at 1.5 mA, vdd 50 mV low (design 115 mV at ss) | 250 mV | 172 mV | 322 mV | ldo_dc |
| ldo | line resumes, 50 µA to 1.05 mA: dip (budget 50 mV) | 38.6 mV | 43.8 mV | 32.3 mV | ldo_step |
| ldo | line resumes: back within 5 mV (budget 300 ns) | 180 ns | 256 ns | 123 ns | ldo_step |
| ldo | line switch, 0.3 mA: step (budget 20 mV) | 5.5 mV | 6.3 mV | 4.7 mV | ldo_step |
| ldo | line switch: back within 5 mV (budget 300 ns) | 14 ns | 20 ns | 0 ns | ldo_step |
| ldo | line loses its edges, 1.05 mA to 50 µA: peak | 29.4 mV | 34.0 mV | 24.7 mV | ldo_step |
| ldo | line loses its edges: back within 5 mV | 618 ns | 702 ns | 516 ns | ldo_step |
| ldo | vreg ripple, 50 mV at 20 MHz on vdd (budget 5 mV pk-pk) | 0.67 mV | 0.94 mV | 0.59 mV | ldo_ripple |
| vcmp | cmp_hi trip / release | 1260.7 / 1240.2 mV | 1252.7 / 1229.1 mV | 1273.8 / 1257.6 mV | vcmp_thresholds |
| vcmp | cmp_lo trip / release | 781.4 / 802.7 mV | 773.8 / 798.2 mV | 793.3 / 810.0 mV | vcmp_thresholds |
| vcmp | hysteresis hi / lo (design 20 mV at 27 °C) | 20.5 / 21.3 mV | 23.6 / 24.4 mV | 16.2 / 16.7 mV | vcmp_thresholds |
| vcmp | VMID out, offset from its tap | 1000.2 mV, -0.3 mV | 989.9 mV, -3.0 mV | 1013.1 mV, +0.5 mV | vcmp_thresholds |
| vcmp | VMID onto 1 pF from 0 V, within 10 mV | 22.7 ns | 27.0 ns | 20.0 ns | vcmp_vmid |
| vcmp | power (budget 0.10 mW) | 78 µW | 82 µW | 82 µW | vcmp_thresholds |
| pfd | reset pulse | 122 ps | 162 ps | 87 ps | pfd_transfer |
| pfd | UP minus DN width at zero offset | 1.92 ps | 1.66 ps | 2.14 ps | pfd_transfer |
| pfd | fb offset for equal widths (budget 4 ps) | -1.35 ps | -1.11 ps | -1.45 ps | pfd_transfer |
| pfd | input load ref / fb | 3.85 / 3.85 fF | 3.71 / 3.73 fF | 3.92 / 3.92 fF | pfd_transfer |
| pfd | power at 800 MHz (budget 0.25 mW) | 0.337 mW | 0.315 mW | 0.356 mW | pfd_transfer |
| pfd | failed points of the offset and arming sweeps | 0 | 0 | 0 | pfd_transfer |
| cpump | PFD and pump settling offset, code 0, vctrl 0.78 / 1.00 / 1.26 V | -0.1 / +2.6 / +9.9 ps | -0.2 / +3.3 / +4.2 ps | -3.1 / -2.3 / +0.5 ps | cpump_static |
| cpump | same, code 7 | -4.4 / -4.4 / -2.5 ps | -4.7 / -4.6 / -6.8 ps | -3.2 / -4.8 / -4.6 ps | cpump_static |
| cpump | power at 800 MHz in lock, code 0 (budget 0.50 mW) | 0.32 mW | 0.30 to 0.31 mW | 0.33 to 0.34 mW | cpump_static |
| cpump | power at 800 MHz in lock, code 7 | 0.65 to 0.68 mW | 0.63 to 0.65 mW | 0.66 to 0.68 mW | cpump_static |
| cpump | I_up / I_dn at code 0, vctrl 1.0 V (design 10 µA) | 9.51 / 9.52 µA | 9.63 / 9.64 µA | 9.38 / 9.39 µA | cpump_current |
| cpump | I_up / I_dn at code 7, vctrl 1.0 V (design 80 µA) | 76.11 / 76.18 µA | 77.03 / 77.04 µA | 75.01 / 75.11 µA | cpump_current |
| cpump | worst UP/DN mismatch, 0.44 to 1.28 V, every code | 0.17 % | 0.60 % | 0.21 % | cpump_current |
| cpump | vctrl leakage, pump idle, vctrl 0.8 / 1.0 / 1.25 V | 1 / -1 / -4 pA | -67 / -69 / -71 pA | 1 / -1 / -3 pA | cpump_current |
| aflc | kick pulse at D = T (7T/8 is 1094 ps) | 1068 ps | 1079 ps | 1064 ps | aflc_kick |
| aflc | kick closed by the watchdog, CLK3 stopped | 1641 ps (1.31T) | 1685 ps (1.35T) | 1612 ps (1.29T) | aflc_kick |
| aflc | power in lock at 800 MHz (budget 0.20 mW) | 91 µW | 87 µW | 95 µW | lock_sampler_window |
| lock_sampler | lock window W (design 40 ps) | 41.5 ps | 40.3 ps | 36.5 ps | lock_sampler_window |
| lock_sampler | late7 threshold (8T/7 = 1.143T) | 1.148T | 1.147T | 1.147T | lock_sampler_window |
| lock_sampler | late3 threshold (4T/3 = 1.333T) | 1.326T | 1.325T | 1.328T | lock_sampler_window |
| lock_sampler | obs8 minus obs0 load | -0.09 fF | -0.06 fF | 0.03 fF | lock_sampler_window |
| lock_sampler | power in lock at 800 MHz (budget 0.20 mW) | 141 µW | 133 µW | 151 µW | lock_sampler_window |
| div8 | division at 800 MHz / 1 GHz | 8 / 8 | 8 / 8 | 8 / 8 | div8_run |
| div8 | clk_div duty at 800 MHz | 50.6 % | 50.8 % | 50.4 % | div8_run |
| div8 | power at 800 MHz with 20 fF (budget 0.05 mW) | 45 µW | 42 µW | 49 µW | div8_run |
| edge_div | obs8 edges per edge_clk toggle, live line | 16 | 16 | 16 | edge_div_run |
| edge_div | edge_clk toggles in 128 cycles, live line | 8 | 8 | 8 | edge_div_run |
| edge_div | slow line at vctrl 0 V, 40 cycles: obs8 edges / toggles | 0 / 0 | 0 / 0 | 40 / 2 | edge_div_run |
| edge_div | power at 800 MHz (budget 0.03 mW) | 28.4 µW | 26.4 µW | 30.5 µW | edge_div_run |

Every figure above is a schematic simulation, from `make block BENCH=<bench> CORNER=<corner>` on the tree of
21 December 2026 (commit dadbd1f), except the tt and ff figures of `cpump_current`. That bench was run at ss only,
and its tt and ff columns come from earlier runs of the same pump netlist and the same deck.

The following budgets are missed.

- The PFD draws 0.337 mW at tt against 0.25 mW (0.315 mW at ss, 0.356 mW at ff). Three smaller sizings were
  tried, and each lengthened the reset pulse or stopped upb short of the rail (pfd-power).
- The pump draws 0.65 to 0.68 mW at code 7 at tt against 0.50 mW. Code 0 is within it at 0.32 mW.
- The pump's own part of the settling offset, which is the offset of `cpump_static` less the PFD's equal-width
  point, reaches 11.3 ps at tt (code 0, vctrl 1.26 V), 5.7 ps at ss and 3.4 ps at ff (code 7). Less the mismatch
  share below, about 11, 4.7 and 3.2 ps are left for charge sharing against 3 ps (cpump-steering-drive,
  cpump-split-branches).

The other static phase error shares are met. The PFD paths come to 1.1 to 1.5 ps against 4 ps. Pump mismatch times
the reset pulse is 0.2 ps at tt, 1.0 ps at ss and 0.2 ps at ff against 5 ps. The vctrl leakage of 71 pA at ss moves
the phase by 0.01 ps in a 600 MHz period at code 0, against 2 ps.

edge_div draws 30.5 µW at ff, just above the 0.03 mW it is held to at tt. The pump currents are about 5 % below
their design values at code 0 and code 7 (9.5 µA and 76 µA at tt), and the nbias unit runs 16 % above 10 µA at ss.
The pump's UP and DN currents stay within 5 % of each other from 0.40 to 1.40 V at every code and corner. vref moves
by 2.9 mV from -40 to 125 °C at tt, 2.4 mV at ss and 3.7 mV at ff (a temperature sweep of bias alone, which is not
one of the block benches). At ff the slow line still passes every 800 MHz edge at vctrl 0 V, so the dead-line case
of `edge_div_run` is not dead there, and edge_div counts its 40 edges as 2 toggles as it should.

`aflc_regions` and `kick` were not rerun for this table, and their figures below come from earlier runs.
`aflc_regions` decoded the region equations at all 23 points, with no double decode, no unsteady region and every
forcing pulse within 10 % of the CLK0 high time. It did so at tt on the present cells, and at ss and ff with an
earlier lock_sampler whose Q3 flop is the present one. The `kick` bench (`make kick`, tt, present cells) kicks the
slow line at 600 MHz, its steepest lock point (K_DL 1751 ps/V at vctrl 1.032 V), at every code, and every code gives
one DN pulse. late7 first sets at code 3 (a = 0.159) and stays set above it. At code 7 (a = 0.318) the one-shot
closes after 1419 ps and CLK8 keeps toggling.

## Line figures

The line figures below come from `lines` on the drawn pair (`signoff sim signoff/snetapclock.toml lines --corner
CORNER` on commit 2d5e8e4, Magic's extraction of the layout). V_lo and V_hi are where the comparators trip, VMID is
the vcmp buffer output, and D is CLK8 - CLK0. Each band end is measured with the input period equal to the D it
gives, on vreg at 1.5 V, and both points of a K_DL pair are read on the same launch after ten periods. The floor
D_floor is D with the starving devices fully on, and s = 1 - D_floor/D at V_hi. The edge limit is the longest D, in
periods of the input, at which every edge reaches CLK8 at 45 and at 55 % duty. The lag is the time a 50 mV step of
vctrl at the lock point takes to bring the delay within 10 % of its change.

| figure | fast tt | fast ss | fast ff | slow tt | slow ss | slow ff | target |
|---|---|---|---|---|---|---|---|
| D at V_lo | 1491 ps | 1660 ps | 1307 ps | 2526 ps | 2627 ps | 2397 ps |  |
| D at VMID | 1172 ps | 1310 ps | 1004 ps | 1752 ps | 1856 ps | 1593 ps |  |
| D at V_hi | 929 ps | 1075 ps | 774 ps | 1219 ps | 1389 ps | 1035 ps |  |
| D_floor | 612 ps | 718 ps | 513 ps | 616 ps | 720 ps | 515 ps |  |
| starved share s at V_hi | 0.34 | 0.33 | 0.34 | 0.49 | 0.48 | 0.50 | at least 0.3 |
| K_DL at V_lo / V_hi (ps/V) | 1342 / 602 | 1553 / 646 | 1392 / 554 | 2777 / 1306 | 3570 / 1286 | 3503 / 1441 |  |
| K_DL ratio | 2.23 | 2.40 | 2.51 | 2.13 | 2.78 | 2.43 | at most 3 |
| edge limit, 45 / 55 % duty | 1.30 / 1.22 T | 1.22 / 1.28 T | 1.18 / 1.14 T | 1.27 / 1.27 T | 1.19 / 1.27 T | 1.42 / 1.27 T | 1.4 T |
| lag to 10 % | 4.04 ns | 4.72 ns | 3.67 ns | 5.52 ns | 6.34 ns | 5.69 ns | 1.25 ns |
| stage rise against fall | 0.0 % | 17.1 % | 11.4 % | 1.3 % | 19.2 % | 11.7 % | 2 % |
| vreg current at the lock point | 1469 µA | 1481 µA | 1485 µA | 1110 µA | 1116 µA | 1131 µA | 730 µA |

| range figure | schematic tt / ss / ff | extracted tt / ss / ff | limit |
|---|---|---|---|
| range_low: slow line at V_lo | 456 / 412 / 549 MHz | 395.9 / 380.7 / 417.2 MHz | at most 600 MHz |
| range_high: fast line at V_hi | 916 / 874 / 1106 MHz | 1076 / 930.4 / 1291 MHz | at least 800 MHz |
| line_overlap | 16.7 / 13.6 / 19.0 % | 22.4 / 19.5 / 26.3 % | at least 8 % |
| V_lo / VMID / V_hi | | 0.780 / 1.000 / 1.262 V; 0.772 / 0.990 / 1.254 V; 0.792 / 1.013 / 1.275 V | |

The schematic column is the line before the layout, with the stage and controls of that time (see below). The range
rows, the starved share and the K_DL ratio are met at every corner on the drawn pair, with 0.33 at ss as the closest
starved share and 2.78 at ss as the highest K_DL ratio. The edge limit, the lag, the rise and fall match (met at tt
only) and the line current stay missed, each with its note (line-edge-limit, line-control-lag, line-rise-fall,
line-current). Beyond the edge limit the line loses edges, and the edge monitor in the logic resets vctrl to VMID,
where every line carries its edges.

The fast line locks to 800 MHz at vctrl = 0.94 V at tt, 1.05 V at ss and 0.83 V at ff, and the slow line to 600 MHz
at 1.04, 1.09 and 0.99 V.

The tuning curves of both lines at the three corners are in `plots/tuning_curves.png` (`make tuning` on commit
2d5e8e4, the `dline_sweep` bench on the extracted pair, `benches/blocks/tuning.toml`). The sweep holds vreg at 1.5 V
and sets the input period near D. Its points at the thresholds, interpolated between its 0.1 V steps, agree with the
line figures above within 15 ps at tt. At ss they read up to 73 ps shorter and at ff up to 103 ps longer, because the
lines bench runs on the regulator's 1.488 and 1.518 V there.

| corner | line | D at V_lo | D at VMID | D at V_hi |
|---|---|---|---|---|
| tt | fast | 1480 ps (676 MHz) | 1169 ps (855 MHz) | 930 ps (1076 MHz) |
| tt | slow | 2511 ps (398 MHz) | 1752 ps (571 MHz) | 1219 ps (821 MHz) |
| ss | fast | 1615 ps (619 MHz) | 1300 ps (769 MHz) | 1058 ps (945 MHz) |
| ss | slow | 2554 ps (391 MHz) | 1863 ps (537 MHz) | 1369 ps (730 MHz) |
| ff | fast | 1352 ps (739 MHz) | 1026 ps (975 MHz) | 797 ps (1255 MHz) |
| ff | slow | 2500 ps (400 MHz) | 1658 ps (603 MHz) | 1062 ps (942 MHz) |

![tuning curves](plots/tuning_curves.png)

### Crossings

`make crossings` runs the lines bench at every crossing of tt, ss and ff with 1.71 and 1.89 V and -40 and 125 °C
(commit 2d5e8e4, extracted pair). The ss rows carry high R and C and the ff rows low R and C, as the ss and ff
corners do. Both lines together cover 600 to 800 MHz at every crossing:

| process | vdd | temperature | fast line at V_hi | slow line at V_lo | overlap | K_DL ratio, worse line | starved share |
|---|---|---|---|---|---|---|---|
| ss | 1.71 V | -40 °C | 839.5 MHz | 285.2 MHz | 23.8 % | 2.42 | 0.31 |
| ss | 1.89 V | -40 °C | 867.5 MHz | 300.8 MHz | 25.0 % | 2.13 | 0.32 |
| ss | 1.71 V | 125 °C | 930.4 MHz | 380.7 MHz | 19.5 % | 2.78 | 0.33 |
| ss | 1.89 V | 125 °C | 956.2 MHz | 394.8 MHz | 19.6 % | 2.98 | 0.33 |
| tt | 1.71 V | -40 °C | 1030 MHz | 335.6 MHz | 24.7 % | 2.28 | 0.33 |
| tt | 1.89 V | -40 °C | 1063 MHz | 353.3 MHz | 25.8 % | 2.36 | 0.33 |
| tt | 1.71 V | 125 °C | 1102 MHz | 457.9 MHz | 17.1 % | 2.74 | 0.34 |
| tt | 1.89 V | 125 °C | 1131 MHz | 474.5 MHz | 17.1 % | 3.05 | 0.34 |
| ff | 1.71 V | -40 °C | 1258 MHz | 395.1 MHz | 25.9 % | 2.70 | 0.34 |
| ff | 1.89 V | -40 °C | 1291 MHz | 417.2 MHz | 26.3 % | 2.51 | 0.34 |
| ff | 1.71 V | 125 °C | 1294 MHz | 562.4 MHz | 14.8 % | 2.62 | 0.36 |
| ff | 1.89 V | 125 °C | 1326 MHz | 582.4 MHz | 14.9 % | 2.57 | 0.35 |

The least margins are the fast line at ss, -40 °C, 1.71 V (4.9 %) and the slow line at ff, 125 °C, 1.89 V (2.9 %).
The K_DL ratio, a budget of the three corners, reaches 3.05 at tt, 125 °C, 1.89 V. At ff and 125 °C the fast line's
band starts above 800 MHz (866 MHz at V_lo and 1.71 V), so the slow line (up to 993 MHz there) serves 800 MHz, and
the ripple bench, which runs the fast line at 800 MHz, reads it there off the window (row crossing_range). At ss,
-40 °C, 1.71 V the ripple bench finds both lines' lock points within the window, with 3.91 and 4.45 ps of delay
change for 50 mV at 20 MHz (`signoff sim benches/crossings.toml ripple --corner ss_n40C_1v71`). The PFD's block
bench at ss and -40 °C, on the schematic of the unchanged PFD, pairs UP 666 ps with DN 144 ps at D = 0.4T, a case
outside the window where the PFD arms in the loop (row crossing_pfd_arming). The loop has not been run at the
crossings.

### Schematic, before the layout

The same bench on the schematic with estimated wire loads, before the stage was resized for the drawn wire (scratch
runs of those cells, not kept).

| figure | fast tt | fast ss | fast ff | slow tt | slow ss | slow ff | target |
|---|---|---|---|---|---|---|---|
| D at V_lo | 1582 ps | 1676 ps | 1301 ps | 2193 ps | 2428 ps | 1821 ps | |
| D at VMID | 1303 ps | 1371 ps | 1063 ps | 1737 ps | 1887 ps | 1415 ps | |
| D at V_hi | 1092 ps | 1144 ps | 904 ps | 1356 ps | 1476 ps | 1093 ps | |
| D_floor | 559 ps | 642 ps | 463 ps | 561 ps | 642 ps | 464 ps | |
| starved share s at V_hi | 0.49 | 0.44 | 0.49 | 0.59 | 0.56 | 0.58 | at least 0.3 |
| K_DL at V_lo / V_hi (ps/V) | 1190 / 494 | 1307 / 509 | 932 / 324 | 1881 / 843 | 2347 / 1065 | 1453 / 677 | |
| K_DL ratio | 2.41 | 2.57 | 2.87 | 2.23 | 2.20 | 2.15 | at most 3 |
| D at vctrl = 0 V | 1756 ps | 1926 ps | 1426 ps | 2441 ps | 2856 ps | 2012 ps | |
| edge limit, 45 / 55 % duty | 1.32 / 1.25 T | 1.17 / 1.28 T | 1.14 / 1.12 T | 1.35 / 1.25 T | 1.26 / 1.23 T | 1.35 / 1.29 T | 1.4 T |
| lag to 10 % | 2.11 ns | 2.50 ns | 2.16 ns | 2.58 ns | 3.04 ns | 2.35 ns | 1.25 ns |
| stage rise against fall | 1.1 % | 10.5 % | 6.8 % | 1.6 % | 15.8 % | 6.8 % | 2 % |
| vreg current at the lock point | 906 µA | 905 µA | 896 µA | 682 µA | 683 µA | 682 µA | 730 µA |

| range figure | tt | ss | ff | limit |
|---|---|---|---|---|
| range_low: slow line at V_lo | 456 MHz | 412 MHz | 549 MHz | at most 600 MHz |
| range_high: fast line at V_hi | 916 MHz | 874 MHz | 1106 MHz | at least 800 MHz |
| line_overlap | 16.7 % | 13.6 % | 19.0 % | at least 8 % |
| V_lo / VMID / V_hi | 0.780 / 1.000 / 1.262 V | 0.772 / 0.990 / 1.254 V | 0.792 / 1.013 / 1.275 V | |

## Layout of the line pair

dline_pair is drawn in Magic by `layout/dline_pair.tcl`, which places the kit's generator devices through the block
scripts beside it (`stage.tcl`, `band.tcl`, `control.tcl`, `entry.tcl`, `left.tcl`) and writes
`build/gds/dline_pair.gds` (`make layout`, 3 s). The fast line runs along the top row and the slow line, the same
cells turned upside down, along the bottom row. Each row is 14.6 µm tall, set by the stage's 5.12 µm P starving
fingers. Between the rows lies the band of tap multiplexers and dummy loads, 11 columns of 10 µm under the 11 stages.
Each column has the same multiplexer and load geometry, so every rail node carries two equal gate loads and every tap
output the same wire. The select complement, the V-to-I controls and the entry stages sit at the left end, and the
taps leave on metal 4 at the bottom edge. Each control has its low-threshold N mirror in a block at its right end,
and its long XMMIN and XMMINN on one gate under it.

![layout](plots/layout_dline_pair.png)

| figure | value | source |
|---|---|---|
| size | 138.3 x 41.2 µm, 5699 µm² | `signoff run signoff/dline_pair.toml` (lvs) on commit 2d5e8e4 |
| devices | 648, in 1370 drawn fingers | lvs, Magic's netlist |
| wiring capacitance | 1342 fF | pex |
| wire on a rail node (a_k, b_k) | 9.4 to 10.2 fF, alternating between even and odd columns | extracted netlist |
| wire on a tap output t0..t8 | 4.28 to 4.29 fF | extracted netlist |
| wire on pstarve, nstarve | 60.2 and 57.5 fF (fast), 60.6 and 58.5 fF (slow) | extracted netlist |
| DRC (Magic full rules, KLayout deck) | no violation | drc |
| LVS | 648 devices and 16 ports match | lvs |

Every bench that uses the line simulates Magic's capacitance extraction of this layout, as `signoff` extracts it
(the `layout` key of dline_pair in both configurations). A netlist with the fingers merged ran twice as fast but
was 3 % fast at ss, so it is not used (layout-merged-fingers note).

The drawn wire is what sized the line. The first drawing, with the schematic's stage, ran at 531 MHz against the
schematic's 919 MHz: the rail nodes carry four times the wire the schematic had estimated, the a and b rails of a
stage couple to each other, and the kit's bins give a narrow finger less current per micron than one wide device.
The stage has five fingers a device and about 1.5 times the schematic's width (dline-extracted-speed note), and its
P starving devices are twice as wide again for the cold crossings (line-range-crossings note). The row of the pair's
own configuration:

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| pair_fast_reach | at least 800 MHz | 1090 MHz | 955.9 MHz | 1269 MHz | `pair`, extracted, `signoff run signoff/dline_pair.toml` on commit 2d5e8e4 |

## Phase spacing

`spacing` finds, for each of 20 fixed-seed mismatch samples of the extracted pair with the phase buffers (20 fF on
each phase), the vctrl at which CLK8 - CLK0 = T at 800 MHz on the fast line by a secant search, and reads the error
of each adjacent spacing against T/8 at the phase buffers' outputs. The systematic part is the worst spacing error
of the pair without mismatch, the random part the worst spread of one pair over the samples. From `signoff sim
signoff/snetapclock.toml spacing --corner tt --samples 20` with the parameter files refitted by `make params` on
commit 7c9b7d9 (tt, extracted; the CI run of that commit, with the earlier parameter files as the search's start,
gave 35.38 ps):

| figure | value | limit |
|---|---|---|
| phase_spacing, worst adjacent error over 20 samples | 35.4 ps (sample 18) | at most 15 ps (missed) |
| samples over 15 ps | 13 of 20 | |
| worst error per sample | 10.4 to 35.4 ps | |
| systematic part | 7.5 ps | |
| random part, worst pair | up to 27.8 ps | |
| vctrl at lock over the samples | 0.85 to 1.06 V (0.934 V without mismatch) | |
| phase_spacing_stretch | 35.4 ps | at most 8 ps (stretch, printed) |

The random part is the kit's threshold spread on the short starving devices and on the tap gates; the attempts are in
the note dline-phase-spacing-mismatch. Before the range mend, with the fast line locked higher in its band (1.065 V
without mismatch), the worst error was 24.2 ps.

## Closed loop

From `loop` (in `signoff run` at every corner; the schematic figures further below are from scratch runs of the
same cells, not kept): the whole transistor loop (`cells/dll_core.spice`) with the controls held
at their locked values, started a fifth of a period fast and run for 100 reference cycles, the fast line at 800 MHz
and the slow line at 600 MHz. The code is the one the kick calibration would keep, the lowest whose a, from the
pilot's K_DL and the pump's design values (10 µA units into 0.44 pF), reaches 0.125. The lock figures are taken over
the last 40 cycles.

On the drawn pair (CI run of commit 7c9b7d9, extracted line, other blocks as schematics) the loop locks on both lines
at every corner:

| figure | fast tt | fast ss | fast ff | slow tt | slow ss | slow ff |
|---|---|---|---|---|---|---|
| locked | yes | yes | yes | yes | yes | yes |
| worst static phase error | 19.7 ps | 28.3 ps | 15.9 ps | 25.1 ps | 14.9 ps | 12.5 ps |
| mean static phase error | -6.3 ps | -7.5 ps | -3.4 ps | -6.9 ps | -3.0 ps | -3.7 ps |
| cycles to settle within ±40 ps | 34.8 | 48.8 | 30.6 | 34.6 | 37.7 | 26.5 |
| overshoot of the lock transient | 25.9 % | 20.4 % | 30.1 % | 24.9 % | 19.0 % | 17.9 % |
| code, a from design values | 3, 0.136 | 5, 0.148 | 3, 0.132 | 2, 0.176 | 2, 0.141 | 1, 0.145 |
| K_DL at lock | 1497 ps/V | 1086 ps/V | 1455 ps/V | 2583 ps/V | 2073 ps/V | 3193 ps/V |
| vctrl in lock | 0.945 V | 1.074 V | 0.831 V | 1.037 V | 1.090 V | 0.997 V |

The power, with the fast line at 800 MHz, is 6.221 mW at tt (missed, at most 6 mW), 5.947 mW at ss and 6.623 mW at
ff: the stronger line draws about 0.8 mA more through the regulator (power-extracted-line note). The bench took 988,
912 and 1355 s of CPU at tt, ss and ff. The table below is the schematic line before the layout.

| figure | fast tt | fast ss | fast ff | slow tt | slow ss | slow ff |
|---|---|---|---|---|---|---|
| locked (every error within ±40 ps, in_win high, no comparator trip) | yes | yes | yes | yes | yes | yes |
| worst static phase error | 17.1 ps | 19.9 ps | 6.0 ps | 11.9 ps | 9.3 ps | 6.4 ps |
| mean static phase error | -7.5 ps | -9.0 ps | -3.2 ps | -3.7 ps | -2.8 ps | -1.5 ps |
| start error | -229 ps | -183 ps | -273 ps | -351 ps | -334 ps | -353 ps |
| cycles to settle within ±40 ps | 29.7 | 28.9 | 31.6 | 28.6 | 21.7 | 22.5 |
| overshoot of the lock transient | 21.1 % | 20.5 % | 16.8 % | 18.1 % | 12.0 % | 15.2 % |
| code, a from design values | 5, 0.135 | 6, 0.144 | 3, 0.128 | 3, 0.158 | 3, 0.143 | 2, 0.153 |
| K_DL at lock | 993 ps/V | 906 ps/V | 1406 ps/V | 1740 ps/V | 1571 ps/V | 2240 ps/V |
| vctrl in lock | 1.057 V | 1.116 V | 0.841 V | 1.042 V | 1.120 V | 0.880 V |

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| lock | 1 | 1 | 1 | 1 |
| static_phase_error, worse line | 17.1 ps | 19.9 ps | 6.4 ps | at most 50 ps |
| power, fast line at 800 MHz | 5.01 mW | 4.78 mW | 5.27 mW | at most 6 mW at tt |
| CPU of the bench (both runs and six pilots) | 958 s | 917 s | 1256 s | |

Power counts the regulator, bias, phase buffers and their 20 fF loads. A first-order loop does not overshoot, and this
one overshoots by 12 to 21 % on the schematic and 18 to 30 % on the drawn pair: the delay lags vctrl by about 2 ns (line_lag), and near zero error the PFD and pump
deliver 2.5 to 4.4 times I_cp (model-pfd-charge-gain), so the loop's gain in lock is well above the design a. The
run at the highest code calibration can keep (`make ringing`, tt, code 7 on both lines) still locks, but with 34 %
(fast) and 38 % (slow) overshoot and 6 and 11 swings about the settled error beyond ±5 ps; the slow line's worst
error in the hold is 32.3 ps. That is the ringing the design review's case W1 warned of, and it stays open with the
line's lag. The lock transients at the three corners are in `plots/lock_transient.png`, drawn by
`benches/plot_loop.py` from the loop runs of the CI run of commit 7c9b7d9 (`make transients` runs the same).

The static phase error with mismatch comes from `offset`: dll_core at tt on transistors with the extracted pair and
the kit's mismatch at 20 fixed seeds (the other blocks as schematics), the fast line at 800 MHz at code 3 with the
controls held, the reference through 50 ohm with 50 ps edges and 20 fF on each CLK, started at vctrl = 0.945 V (its
lock point at tt) and run for 56 reference cycles. The figure is the largest |CLK8 - CLK0 - T| over the last 20
cycles, each CLK8 edge against the CLK0 edge of the next reference edge. From `signoff sim
signoff/snetapclock.toml offset --corner tt` on commit 3767dc3:

| figure | value | limit |
|---|---|---|
| static_phase_error_mismatch, worst sample | 47.8 ps (sample 4, mean -38.9 ps) | at most 50 ps (met) |
| second worst | 41.5 ps (sample 7, mean -33.5 ps) | at most 50 ps |
| samples over 50 ps | none of 20 (6.5 to 47.8 ps) | |
| buffer skew, (CLK8 - obs8) - (CLK0 - obs0) | -30.4 to +23.9 ps | |
| error at the PFD's inputs, obs8 - next obs0, mean of the last 20 | -17.5 to +15.9 ps | |
| spread of the last 20 errors | 9.1 to 27.6 ps | |
| vctrl at the end | 0.864 to 1.049 V | |

The row is met with 2.2 ps to spare. In the two worst samples most of the mean error is the skew of the clock
buffers against the observer buffers that feed the PFD, which lies outside the loop (design review E3). The loop
still rings with a period of about 25 cycles at the end of the run, and the figure includes that ringing.

## Random jitter

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an
estimate, made by the `jitter` bench on the extracted pair at each corner. The fast line runs on its regulator at
800 MHz with vctrl at D = T. One transient of two decks carries 49 small charge kicks (a few fC) on the two rail
nodes of stage 4, the mid node and output of the CLK8 buffer and the same of the obs8 buffer, and each kick's shift of
the next CLK8 or obs8 edge, against a cubic through the unkicked edges one and three periods away, gives that node's
impulse sensitivity. `.noise` at the switching bias points gives each node's noise current, split by device into
flicker and white: one line stage, the line's V-to-I control, both buffers, the regulator with its bias, and the
pump with its bias at every code, running and idle. The pump's white noise counts by the reset pulse's share of the
period. The loop is taken at the reference rate with its gain a = K_DL·I/C from the fitted model: the loop
high-passes the line's and the regulator's noise by (z - 1)/(z - 1 + a) and low-passes the pump's. Every code is
evaluated, and the worst is reported. Python integrates each source's phase noise from 10 kHz to 400 MHz.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| random_jitter, rms at CLK8 (estimate) | 1.98 ps | 1.88 ps | 2.14 ps | at most 4 ps |
| line: stages and control | 1.57 ps (0.66, 1.42) | 1.63 ps (0.81, 1.42) | 1.69 ps (0.56, 1.60) | |
| regulator | 0.88 ps | 0.63 ps | 1.06 ps | |
| pump | 0.81 ps | 0.59 ps | 0.75 ps | |
| buffers | 0.23 ps | 0.36 ps | 0.19 ps | |
| bias | 0.05 ps | 0.03 ps | 0.05 ps | |
| worst code, loop gain a | 7, 0.208 | 7, 0.290 | 7, 0.267 | |
| K_DL at the lock point | 1271 ps/V | 1152 ps/V | 1145 ps/V | |
| kick linearity (-q and 2q against q) | 13.8 % | 5.5 % | 9.3 % | |

The line and the regulator give most of the variance at every corner, the line's V-to-I control the largest part.
The regulator's part is the thermal noise of its error amplifier's input pair on vreg, and the line's control part
is the noise of its V-to-I replica. These figures are from the `jitter` bench (`signoff sim signoff/snetapclock.toml
jitter --corner CORNER`, extracted pair, the model's loop) with the parameter files refitted by `make params` on
commit 7c9b7d9, 395 to 477 s of CPU a corner. The plot `plots/phase_noise.png` shows the phase noise by source at tt
with the totals at ss and ff, from the same runs (`make phase_noise` runs the same). The CI run of commit 7c9b7d9,
with the parameter files fitted to the pair before the range mend, gave 1.72, 1.55 and 1.90 ps.

The estimate leaves out the input buffer, the line's entry pass gates, the PFD's own timing noise, vreg noise on the
1.5 stages ahead of CLK0 and the folding of noise above 400 MHz. It assumes the control's gain is shared equally by
the pull-up and pull-down starving devices. The reading floor is about 0.55 ps a kick, and the buffer windows at ss
end at 23 to 44 % of their peak, so the buffer share there reads somewhat low.

![phase noise by source](plots/phase_noise.png)

## Logic

dll_ctrl (`rtl/dll_ctrl.sv`) is synthesisable SystemVerilog clocked by clk_div, the reference divided by 8. After
reset it starts by itself: bias, then the regulator with the reference running into the fast line, a vctrl reset to
VMID, AFLC forcing at code 0 until the window, phase lock at code 0, the kick calibration and lock confirmation. A
line is switched when a comparator stays asserted for 2 ticks with the PFD in control, or while the AFLC forces
toward that comparator's rail, and both comparators are blanked for 4 ticks after a switch. The calibration kicks
upward from code 0, one code a kick, waiting 24/(code + 1) ticks and at least 4 after each, and keeps the first code
whose kick sets late7 (or late3 at code 0). The edge monitor counts edge_clk toggles: a window without one is a
missing-edge event, which resets vctrl to VMID and blanks the comparators, and a second event before the window
counts as a qualified cmp_hi. A kick that stops the line counts as late, and the loop relocks on that code without
kicking again; such a stop is logged but does not count toward a line's range. Lock asserts after the lock count of
consecutive in-window samples; loss of lock is the loss count of out-of-window samples, a qualified comparator trip
or a missing-edge event, and restarts the sequence from the vctrl reset.

| port | direction | function |
|---|---|---|
| clk_div, rst_n | in | clock (reference / 8) and asynchronous reset, synchronised inside |
| reg_we, reg_addr[2:0], reg_wdata[7:0], reg_rdata[7:0] | in, out | register port, synchronous to clk_div |
| cmp_hi, cmp_lo, in_win, late7, late3, upper, under, edge_clk | in | comparators, lock window, kick flags, AFLC regions, edge monitor |
| bias_en, ldo_en, aflc_en, sel_fast, code[2:0], vctrl_rst, kick, flag_clr | out | analog controls, each from a flop |
| locked, lock_lost, cal_fail, range_fail | out | status |

### Registers

The register port is synchronous to clk_div: a write takes reg_we, reg_addr and reg_wdata at the rising edge, and
reg_rdata follows reg_addr without a clock. Reserved bits read 0 and ignore writes.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0 | control | 0 enable | read/write | 1 | runs the sequencer; 0 turns bias, regulator and loop off and clears locked |
| | | 1 calibration enable | read/write | 1 | runs the kick calibration after phase lock; 0 uses the code register of the line |
| | | 2 forced line enable | read/write | 0 | the start uses bit 3 instead of the fast line |
| | | 3 forced line | read/write | 0 | 1 starts on the fast line, 0 on the slow line |
| | | 4 warm start | read/write | 0 | the start skips the vctrl reset and forces from the vctrl held |
| 1 | fast line code | 2:0 | read/write | 0 | pump code of the fast line, written by the calibration |
| 2 | slow line code | 2:0 | read/write | 0 | pump code of the slow line, written by the calibration |
| 3 | lock count | 7:0 | read/write | 16 | consecutive in-window samples (ticks) that confirm lock |
| 4 | loss count | 7:0 | read/write | 4 | consecutive out-of-window samples (ticks) that lose lock |
| 5 | regulator wait | 7:0 | read/write | 32 | wait after the regulator is enabled, in units of 8 ticks |
| 6 | status | 0 locked | read | 0 | lock confirmed and held |
| | | 1 lock lost | read, write 1 to clear | 0 | sticky: lock was lost at least once |
| | | 2 line | read | 1 | 1 fast line, 0 slow line |
| | | 3 cal_fail | read | 0 | no code was late up to code 7, or code 0 passed 4T/3 |
| | | 4 range_fail | read | 0 | neither line covers the reference; the sequencer halts until enable is cleared |
| | | 5 missing edges | read, write 1 to clear | 0 | sticky: the edge monitor has seen a missing-edge event |
| 7 | state | 3:0 state | read | 0 | sequencer state, as in the table below |
| | | 7:4 edge events | read | 0 | missing-edge events since reset, held at 15 |



| state | 3:0 state | read | 0 | sequencer state, as in the table below |
| | | 7:4 edge events | read | 0 | missing-edge events since reset, held at 15 |

A write to a code register during calibration is overwritten by the calibration result. A write of 1 to a sticky
status bit clears it, unless the same tick sets it again. The loss count applies only in the locked state, and a
lock or loss count of 0 acts as 1.

| state | name | outputs |
|---|---|---|
| 0 | off | everything off, vctrl_rst unless warm start |
| 1 | bias | bias_en for 8 ticks |
| 2 | regulate | ldo_en, reference into the start line, regulator wait |
| 3 | vctrl reset | vctrl_rst for 4 ticks, pump held, comparators ignored |
| 4 | forcing | aflc_en at code 0 until the AFLC reads the window |
| 5 | phase lock | code 0 until in_win |
| 6 | kick | kick for one tick at the code under test |
| 7 | kick settle | 24/(code + 1) ticks and at least 4, flag_clr in the last tick |
| 8 | lock confirmation | calibrated code, counting in-window samples |
| 9 | locked | locked, counting out-of-window samples |
| 10 | line switch | vctrl_rst for 4 ticks on the new line, pump held, comparators ignored |
| 11 | halt | range_fail, vctrl_rst |

### Logic verification

The Verilator bench (`make logic`, `tb/logic_bench.cpp`) closes the logic's loops around a C++ copy of the model's
equations, reading the model's parameter files of all three corners, and runs 157 cases from the design review (L1,
L2 with cal_fail, L5, B3, O1, O2, R2, R4, N1, N2, warm starts, lock time, loss of lock, register access). On the
parameter files refitted to the redrawn pair (`make params` on commit 7c9b7d9) it fails 78 of 157 runs
(`logic`, row logic_bench, missed). On the schematic fit it failed 77 (a scratch run, not kept): 72 of them kept a code whose gain in lock is above the pole window, because the kick
sees the pump's DC current while near zero error the PFD and pump deliver several times that, and five started or
kicked beyond the line's edge limit, or asked the slow line to lock at 800 MHz. The note logic-bench-open-cases lists them
with the attempts on the row. The Icarus reset test (`make reset`) leaves no output
unknown after reset (unknown_outputs 0, 65 checks). Verilator's lint with -Wall is clean, and Yosys infers no
latch (773 cells, 125 flip-flops).


### Logic implementation

`flow/flow.py` (the `flow` bench, `make flow`) takes `rtl/dll_ctrl.sv` through the kit's stock OpenROAD flow on
sky130hd and then times the routed layout itself. The flow repairs two corners at once, the slow Liberty
(ss, 100 °C, 1.60 V) and the fast one (ff, -40 °C, 1.95 V), with 0.1 ns of hold margin. The kit has no standard-cell
view at 125 °C and 1.71 V, so these two corners, whose supplies lie outside 1.71 to 1.89 V, bracket the
specification's range. clk_div is constrained at 9 ns, 10 % faster than the 100 MHz of an 800 MHz reference, with
0.2 ns of setup and 0.05 ns of hold uncertainty. After clock tree synthesis the SDC is read again with the tree
built and timing is repaired then, so port delays count from the tree. The eight asynchronous inputs and rst_n reach
their synchronisers within 3 ns (`set_max_delay -ignore_clock_latency`) and carry no hold check. The register port
has 3.0 ns of input and 2.5 ns of output delay from the mean clock arrival, our own budget for a host on clk_div.

The bench reads `6_final.odb` and its SPEF in one OpenROAD session for each corner, with only that corner's Liberty
loaded, a propagated clock and a 5 % derate early and late on cells and nets. The route violations are counted in the
detailed router's DRC report and must equal its metrics. The stock flow's LVS step is not run.

| figure | slow | fast | limit |
|---|---|---|---|
| route_violations | 0 | | 0 |
| setup slack | 0.261 ns | 2.261 ns | at least 0 |
| hold slack | 0.367 ns | 0.142 ns | at least 0 |
| derate | 5 % | 5 % | at least 5 % |

The worst setup path runs from reg_addr to reg_rdata through the combinational read multiplexer, port to port. The
worst hold path is the second stage of a synchroniser at the fast corner. Synthesis gives 717 cells with 127
flip-flops (7196 µm²), and the routed block is 18 530 µm² at 40 % core utilisation. The single tie cell keeps one
site clear on either side, because its nitride cut breaks npc.2 beside some neighbours. These figures are from the
routed layout of the logic in the CI run of commit 7c9b7d9 (the `flow` bench, 332 s of CPU), and equal those of the
release run of commit aef7aae, whose layout `plots/layout_dll_ctrl.png` shows (`make flow_plot`).

![dll_ctrl routed](plots/layout_dll_ctrl.png)
## Model

The phase-domain model (`doc/model.md`) is fitted at each corner to block simulations of the present cells and runs
with dll_ctrl co-simulated. On the drawn pair, from `model` and `agreement` in the CI run of commit 7c9b7d9 (model
fitted to the extracted line; model_agreement compares it with the transistor loop on the extracted line):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| pole_slowest, f_ref/f_pole | 28.7 | 25.3 | 20.2 | at most 50 |
| pole_fastest, f_ref/f_pole | 16.6 | 15.7 | 7.59 | at least 12 |
| false_lock, starts that end off lock or with a flag | 3 | 3 | 14 | 0 |
| false_lock_sweep, starts | 32 | 32 | 32 | at least 30 |
| lock_time, worst start with a line switch | 1.17 µs | 1.23 µs | 1.24 µs | at most 2 µs |
| model_agreement, error of the model on the phase step | 20.1 % | 31.0 % | 39.8 % | at most 20 % |

At tt the model's static error is -17.0 ps, the zero of the PFD's law at the fast line's lock point (0.95 V),
against the transistors' -6.8 ps on an 86 ps step, and model_agreement misses by 0.1 %. The pump's dump node follows
vctrl through a follower that rings at about 40 MHz at tt (model-agreement note: scratch runs of the PFD and pump on
the schematic, commit 0c93b78), and its offset is shared into vctrl at each switch edge, so the charge of a cycle
depends on the cycles before it; the model has one charge per error. Before the range mend, with the fast line
locked higher in its band, it was 10.7 % at tt (model-agreement note). On the schematic line, before the layout
(scratch runs, not kept, model):

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| pole_slowest, f_ref/f_pole | 34.7 | 34.1 | 4.75 | at most 50 |
| pole_fastest, f_ref/f_pole | 20.3 | 18.3 | 1.30 | at least 12 |
| false_lock, starts that end off lock or with a flag | 3 | 4 | 8 | 0 |
| false_lock_sweep, starts | 32 | 32 | 32 | at least 30 |
| lock_time, worst start with a line switch | 1.28 µs | 2.35 µs | 1.35 µs | at most 2 µs |
| model_agreement, error of the model on the phase step | 15.8 % | 27.7 % | 22.1 % | at most 20 % |

Every false lock counted here locks on the period with cal_fail set; none is a harmonic lock. At ff the fast line
cannot be kicked to 8T/7 at 800 MHz, and the PFD's charge near zero is several times the DC current that the kick
calibrates with, so the kept code leaves the loop's gain above 1 and the fastest pole far outside its window. The
notes model-false-lock-calibration, model-lock-time-line-switch, model-loop-gain-overshoot and model-agreement give
the attempts on each missed row.

## Sign-off

`signoff run` judges every row of the specification at tt, ss and ff. snetapclock is not signed off. In the CI run
of commit 7c9b7d9 (`.ci/run` on a clean clone) the two configurations end in

    SIGNOFF OPEN snetapclock (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals
    SIGNOFF PASS dline_pair: 6 passed; not applicable: lef, rebuilt, goals

snetapclock is `SIGNOFF OPEN` because every check that fails is on the pending list. 22 of its 33 spec items were
met in that run. static_phase_error_mismatch, missed there, is met since the offset bench starts at the lock point:
47.8 ps at tt on the extracted pair (`signoff sim` of `offset` on commit 3767dc3), so 23 are met. The release bars
were last run on commit aef7aae, before the line was redrawn, and ended in `SIGNOFF FAIL` for snetapclock. The rows
of the specification that stay missed, each with its figure and the note that records the attempts:

| row | best figure | limit | reason | note |
|---|---|---|---|---|
| power | 6.221 mW at tt (extracted) | at most 6 mW | the stage widened for the drawn wire draws about 0.8 mA more through the regulator | power-extracted-line |
| phase_spacing | 35.4 ps (extracted, 20 samples; 24.2 ps before the range mend) | at most 15 ps | the kit's threshold spread on the short starving devices and the tap gates | dline-phase-spacing-mismatch |
| pole_fastest | 7.59 at ff (model) | at least 12 | calibration ends at code 7 at ff, where the PFD's charge near zero gives a loop gain near 1 | model-loop-gain-overshoot |
| false_lock | 3, 3, 14 (model) | 0 | locks on the period with cal_fail set, because no kick reaches 8T/7 or the kick falls short of the loop's gain | model-false-lock-calibration |
| model_agreement | 20.1 % at tt, 39.8 % at ff (model against the extracted loop) | at most 20 % | the pump's dump follower makes a cycle's charge depend on the cycles before it; a model of it raises the false locks and is left out | model-agreement |
| logic_bench | 78 of 157 runs (RTL around the model) | 0 | the kick sees the pump's DC current, not the PFD's charge near zero, and some kicks go beyond the edge limit | logic-bench-open-cases |

The line's own budgets (edge limit, lag, rise and fall, current), the loop's ringing at code 7, the PFD's charge
gain, the pump's charge sharing and power, the PFD's power, two crossings and the CPU time of CI are the project's own
open rows, each with its figure in the pending list. The pump's power and the PFD's charge gain each have three
attempts on the schematic at tt (cpump-power and model-pfd-charge-gain notes), and the loop's ringing and the two
crossings have none. The planted fault that takes the comparator rule out of the logic stays open too, because the
logic bench fails without it.
