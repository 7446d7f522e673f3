# snetapclock datasheet

snetapclock locks a 600 to 800 MHz reference into nine taps CLK0 to CLK8 one eighth of a period apart, CLK8 of one
reference edge falling on CLK0 of the next. Every figure here comes from a simulation of the schematic with junction
areas and estimated wire loads (no layout is extracted yet), and names the bench and corner that made it. tt is
1.8 V and 27 °C, ss is the slow corner at 1.71 V and 125 °C with high R and C, ff the fast corner at 1.89 V and -40 °C
with low R and C. A bench named `make block BENCH=...` is one of the block benches in `benches/blocks/`.

## Operation

The reference enters the input buffer, which drives the selected line with a complementary pair. Each line has eight
pseudo-differential stages between two dummy stages, and its taps alternate rails, so a stage costs one inverter
delay. A 2:1 transmission-gate mux on every tap picks the selected line, and the unselected line is held static with
its starving current off. The phase buffers drive the TDC's 20 fF on CLK0 to CLK8, and a second, equal set of
observer buffers drives the loop's own blocks.

The PFD compares CLK0 of edge k+1 with CLK8 of edge k and drives a current-steering charge pump into a 1 pF MIM loop
capacitor. A higher vctrl gives more starving current and a shorter line. The loop is first order. A phase error e
moves the line delay by a·e in one cycle, with a = K_DL·I_cp/C_loop and I_cp = (code + 1)·40 µA.

The AFLC samples CLK0 on CLK2, CLK4 and CLK6, and lock_sampler samples it on CLK3. The regions are

    upper  = !Q2 | (Q2 & !Q4 & Q6) | (Q4 & !Q3)
    under  = Q2 & Q3 & Q4 & Q6
    window = !upper & !under

Under forces DN and upper forces UP, each for the high time of CLK0, with the PFD held in reset. In the window the
PFD arms on the next CLK4 edge. The calibration kick is a DN pulse from a CLK4 edge to the next CLK3 edge, closed by a
watchdog on the second reference edge if CLK3 never comes.

## Ports of the blocks

| block | ports | function |
|---|---|---|
| bias | vdd vss en vref nbias pbias | beta multiplier and PNP reference, vref about 1.33 V, 10 µA bias units |
| ldo | vdd vss en vref nbias vreg | PMOS pass device, 1.5 V for the lines, 210 pF of MOS capacitance |
| inbuf | vdd vss ref_in ref refb | reference buffer, complementary outputs |
| dline_pair | vreg vss ref refb sel_fast vctrl nbias t0..t8 | both lines, V-to-I control, tap muxes |
| phase_buf | vdd vss t0..t8 clk0..clk8 obs0..obs8 | phase and observer buffers |
| pfd | vdd vss ref fb clk4 en force_up force_dn up upb dn dnb | TSPC PFD, arming on CLK4, forcing merged before the drivers |
| cpump | vdd vss nbias up upb dn dnb code0 code1 code2 rst vmid vctrl | cascode steering pump, 3-bit code, reset to vmid, C_loop |
| aflc | vdd vss ref obs0 obs2 obs3 obs4 obs6 q3 en kick force_up force_dn upper pd_en | region decode, forcing, kick one-shot |
| lock_sampler | vdd vss obs0 obs1 obs3 obs8 upper clr in_win q3 late7 late3 | lock window, Q3 flop, sticky kick flags |
| vcmp | vdd vss vref nbias vctrl vmid cmp_hi cmp_lo | threshold ladder, two comparators, vmid buffer |
| div8 | vdd vss in rstb clk_div | TSPC divide-by-8 clocking the logic |

pd_en is an output the plan did not have. It tells the PFD that the AFLC reads the window and no kick is under way, and
the PFD samples it on CLK4.

## Block figures

Figures of the block benches, each run with `make block BENCH=<bench> CORNER=<corner>`. A dash is a corner that was
not run. The pump and PFD were not run at ff.

| block | figure | tt | ss | ff | bench |
|---|---|---|---|---|---|
| bias | vref | 1333.9 mV | 1333.6 mV | 1343.4 mV | bias_dc |
| bias | bias unit current | 10.41 µA | 11.58 µA | 10.27 µA | bias_dc |
| bias | vref change, vdd 1.71 to 1.89 V | 15.1 mV | 11.8 mV | 14.3 mV | bias_dc |
| bias | power | 65 µW | 69 µW | 68 µW | bias_dc |
| bias | vref at 1.3 V after en rises | 1.44 µs | 1.71 µs | 1.13 µs | bias_startup |
| ldo | vreg at 0.75 mA | 1498.7 mV | 1488.7 mV | 1510.8 mV | ldo_dc |
| ldo | own power, line current excluded | 154 µW | 151 µW | 160 µW | ldo_dc |
| ldo | vreg ripple, 50 mV at 20 MHz on vdd | 2.15 mV pk-pk | 4.82 mV pk-pk | 1.81 mV pk-pk | ldo_ripple |
| ldo | undershoot, 0.3 to 1.2 mA step in 10 ns | 679 mV | 737 mV | - | ldo_step |
| vcmp | cmp_hi trip and release | 1262 / 1238 mV | 1265 / 1235 mV | 1268 / 1249 mV | vcmp_thresholds |
| vcmp | cmp_lo trip and release | 779 / 805 mV | 776 / 808 mV | 787 / 807 mV | vcmp_thresholds |
| vcmp | vmid to within 10 mV from 0 V, 1 pF | 24.4 ns | 33.7 ns | 20.9 ns | vcmp_vmid |
| vcmp | power | 57 µW | 61 µW | 60 µW | vcmp_thresholds |
| pfd | reset pulse | 117 ps | 151 ps | - | pfd_transfer |
| pfd | UP minus DN width at zero offset | -0.20 ps | -0.86 ps | - | pfd_transfer |
| pfd | power at 800 MHz | 0.33 mW | 0.31 mW | - | pfd_transfer |
| cpump | I_up / I_dn at code 0, vctrl 1.0 V | 38.51 / 38.56 µA | 38.99 / 39.06 µA | - | cpump_current |
| cpump | vctrl leakage, pump idle | - | 18.7 pA | - | cpump_current |
| aflc | kick pulse at D = T (7T/8 is 1094 ps) | 1067 ps | 1078 ps | 1064 ps | aflc_kick |
| aflc | kick closed by the watchdog, CLK3 stopped | 1641 ps | 1684 ps | 1611 ps | aflc_kick |
| aflc | power in lock at 800 MHz | 88 µW | 83 µW | 92 µW | lock_sampler_window |
| lock_sampler | lock window W | 39 ps | 49 ps | 31 ps | lock_sampler_window |
| lock_sampler | late7 threshold (8T/7 = 1.143T) | 1.147T | 1.146T | 1.147T | lock_sampler_window |
| lock_sampler | power in lock at 800 MHz | 121 µW | 115 µW | 129 µW | lock_sampler_window |
| div8 | power at 800 MHz with 20 fF | 45 µW | 42 µW | 49 µW | div8_run |

The AFLC decode matched the equations at all 50 points of `aflc_regions` at tt (ideal taps, D from 0.5T to 3.9T,
45 and 55 % duty), with no double decode. At ss the sweep was stopped after 35 of the 50 points, and one of them
missed: at 55 % duty and D = 0.8T it read under instead of window, because the falling CLK0 edge comes 62 ps before
CLK6 and the TSPC flop is too slow at ss to take it.

The `kick` bench (`make kick`, tt) kicks the slow line at 600 MHz, the steepest lock point (K_DL 2.0 ps/mV at
0.97 V), at every code. late7 first sets at code 1 (a = 0.161) and stays set above it, against about 0.163 from the
8T/7 geometry of a 7T/8 kick. At code 6 (a = 0.56) the one-shot closes after 1463 ps, but the kicked line loses the
clock and CLK8 stops, which is the line fault above.

## Line figures

From `make lines` at tt. V_lo and V_hi are where the comparators trip (cmp_lo falling through 0.778 V, cmp_hi rising
through 1.264 V), VMID is the vcmp buffer output (1.00 V), and the line delay D is CLK8 - CLK0 with the line's own
reference (800 MHz for the fast line, 600 MHz for the slow line, 50 % duty).

| figure | fast line | slow line |
|---|---|---|
| D at V_lo | 1477 ps | 1927 ps |
| D at VMID | 1201 ps | 1555 ps |
| D at V_hi | 992 ps | 1172 ps |
| tuning D(V_lo)/D(V_hi) | 1.49 | 1.64 |
| K_DL at V_lo / V_hi | 815 / 432 ps/V | 243 / 864 ps/V |
| delay per stage at V_lo / V_hi | 185 / 124 ps | 241 / 147 ps |
| D at vctrl = 0 V, 50 % duty | 2627 ps | 3601 ps |
| 800 MHz at 45 % duty reaches CLK8 at vctrl = 0 V | no | no |
| vreg current at VMID | 960 µA | 722 µA |

The range rows are met at tt: the slow line reaches down to 519 MHz at V_lo, the fast line up to 1008 MHz at V_hi,
and the lines overlap by 26 %. At ss (`lines` in `signoff run`) the fast line tunes only 1.23x (1486 ps at V_lo,
1212 ps at V_hi) and the overlap is 3.8 %, while the range ends hold (511 and 825 MHz). At ff the slow line loses the
clock at V_lo and the fast line reaches 1272 MHz. Four faults remain open, each on the pending list.

- The line loses the clock when a stage gets slow. At 800 MHz the fast line passes full swing only from vctrl of
  about 1.0 V up, and loses edges below 0.8 V (dline-duty-pulse-loss, dline-stage-charge-sharing).
- The slow line's curve is flat below 0.8 V (K_DL of 243 ps/V at V_lo against 864 ps/V at V_hi), so its starved
  share cannot be fitted with a hyperbola and the K_DL ratio is inverted.
- The line draws 960 µA against the 730 µA budget.
- Rise and fall delays of a stage differ by 7 to 23 % at ss and ff against the 2 % budget (`dline_sweep`).

## Closed loop

From `make loop` at tt: the whole transistor loop (`cells/dll_core.spice`) with the controls held at their locked
values, started a fifth of a period fast and run for 100 reference cycles. The code is the one the kick
calibration would keep, the lowest with a of at least 0.125, from K_DL of the pilot runs. The lock figures are taken
over the last 40 cycles.

| figure | fast line, 800 MHz | slow line, 600 MHz |
|---|---|---|
| locked (every error within ±40 ps, in_win high, no comparator trip) | yes | yes |
| worst static phase error | 12.0 ps | 10.0 ps |
| mean static phase error | 11.1 ps | 8.6 ps |
| start error | -250 ps | -365 ps |
| cycles to settle within ±40 ps | 18.6 | 24.7 |
| code, a | 2, 0.138 | 1, 0.149 |
| K_DL at lock | 1153 ps/V | 1856 ps/V |
| vctrl at start and in lock | 1.271 V, 0.980 V | 1.153 V, 0.968 V |
| vreg drift over the held lock | 5.9 mV | 4.3 mV |

Supply power at 800 MHz in lock on the fast line is 4.87 mW, regulator, bias, phase buffers and the 20 fF loads
included.

The loop was first closed on behavioural blocks and then given its transistor blocks one at a time (`make steps`,
tt, 800 MHz, 100 cycles from a 175 ps start error, vreg from a bench source). Each deck locks, with a final error of
-12.4 ps on behavioural line, PFD and pump, +1.1 ps with the transistor line, -1.0 ps with the transistor PFD as
well, and +12.1 ps with the transistor pump as well. The pump thus brings the +11 ps static error that the whole
loop shows.

The same bench at the other corners, from `signoff run`: at ss the fast line (code 5) settles with a 42 ps static
phase error, worst 43.0 ps, which is outside the 40 ps lock window, while the slow line (code 3) locks with 20.0 ps.
At ff both lines lock, with 11.5 ps on the fast line (code 1) and 25.5 ps on the slow line (code 1). Supply power on
the fast line is 4.92 mW at ss and 5.05 mW at ff. The two runs and their six pilot runs took 1756 s of CPU, and the two runs hold 12589 time points. The lock transient is in
`plots/lock_transient.png`.

## Logic

The SystemVerilog logic (dll_ctrl) is not written yet. Besides what the plan gives it, its description must hold the
rule of the second review's case R4: a line is switched when a comparator stays asserted for 2 ticks while the AFLC
forces toward that comparator's rail, as well as when it stays asserted for 2 ticks with the PFD in control, so that a
line too slow to reach the window still hands over to the other line.
