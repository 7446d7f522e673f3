# Phase-domain model

The model is a behavioural ngspice loop that steps through the reference cycles of snetapclock, with dll_ctrl
co-simulated through d_cosim and Verilator. Its parameters are measured on the transistor blocks at the corner
being judged, so the model answers for the circuits as they are. The benches `model` and `agreement` are one
script, `model/loop_model.py`, which measures the blocks, fits the parameters, builds the logic and runs the model.
As `agreement` it goes on to run the whole transistor core on the same phase step and kick, and compares.

## The loop

The model file is `model/dll_model.spice`. Delays ride on nodes in nanoseconds (1 V is 1 ns), currents flow into
vctrl, and every block is an equation of the cycle:

- The line gives D_ss = tune_L(vctrl) + vreg_gain_L * dvreg from the tuning table of the selected line, and D follows
  D_ss with the lag lag_L.
- The line carries every edge while D <= edge_loss * T, with edge_loss taken for the reference's duty. A dead line
  clocks none of the flops below, stops edge_clk and moves no charge.
- The AFLC samples Q_n = (frac(n D / 8T) < d) for n = 2, 3, 4, 6 on each carried edge and decodes upper and under as
  the aflc cell does. Under forces DN and upper forces UP for the high time of CLK0, at the DC pump current.
- In the window, with no kick request, no kicked cycle and not the cycle after it, the PFD and pump deliver
  pfd_current(code) * (D - T - pfd_offset(code)) of charge per cycle, UP above pump_top and DN below pump_bottom cut
  off.
- A kick request starts one DN pulse of I_dn * min(T - D/8, kick_watchdog * T) in the next carried cycle, and of
  I_dn * kick_watchdog * T on a dead line.
- late7 and late3 set when D passes late7_ratio * T and late3_ratio * T and hold until flag_clr. in_win is
  |D - T| < window, sampled once a cycle.
- cmp_hi sets above v_hi and clears below v_hi - v_hyst; cmp_lo sets below v_lo and clears above v_lo + v_hyst.
- vctrl_rst holds the pump and relaxes vctrl to vmid with reset_tau.
- A line switch sets dvreg to -reg_switch_dip and a line that starts passing edges again sets it to -reg_resume_dip;
  either decays with reg_tau.

The reference is a smooth level with edges of about 40 ps, so the solver meets no breakpoints, and the PFD's charge
of a cycle is spread over the high time of CLK0. A run of 1 µs at 800 MHz takes about 4000 time points. XSPICE
gates, flops and bridges are given picosecond delays, because their default of 1 ns is most of a reference period.
The digital edges taken from the smooth reference lag it by up to a time step; the kick's charge is therefore
delivered in the low phase of CLK0, which lies inside the kicked cycle whatever that lag.

Two parts depart from the plain loop equations, and the parameter file says so:

- The PFD's charge per second of error is pfd_current(code), measured on the PFD and pump together, not the DC pump
  current. At every corner it is about twice the DC current, because the side that stays on alone after the reset
  pulse delivers a burst before it settles. Its zero lies at pfd_offset(code), from about 1 ps at code 0 to 15 ps at
  code 7 at tt. phase_offset in the file is pfd_offset(0).
- in_win is centred on zero error, as lock_sampler's window is, and not on the PFD's offset.

## dll_ctrl in the loop

`model/dll_ctrl_cosim.sv` wraps rtl/dll_ctrl.sv with one input vector and one output vector, because vlnggen
reorders the ports of a module. The wrapper is compiled with ngspice's vlnggen script and linked into a shared
library in the run folder at every run. clk_div is the reference divided by 8. Register writes come from a d_source
file: the regulator wait is cut to one unit of 8 ticks, because the model does not simulate the regulator's start,
and the control register sets the forced line and the warm start where a run asks for them.

| wrapper bit | input | wrapper bit | output |
|---|---|---|---|
| 21 | clk_div | 21:14 | reg_rdata |
| 20 | rst_n | 13 | bias_en |
| 19 | reg_we | 12 | ldo_en |
| 18:16 | reg_addr | 11 | aflc_en |
| 15:8 | reg_wdata | 10 | sel_fast |
| 7 | cmp_hi | 9:7 | code |
| 6 | cmp_lo | 6 | vctrl_rst |
| 5 | in_win | 5 | kick |
| 4 | late7 | 4 | flag_clr |
| 3 | late3 | 3 | locked |
| 2 | upper | 2 | lock_lost |
| 1 | under | 1 | cal_fail |
| 0 | edge_clk | 0 | range_fail |

## Fitting the parameters

Every parameter comes from a short transistor bench at the corner, run two at a time on one thread each
(`model/blocks.py`). The line benches run on a source at the regulator's own set point.

| parameters | bench |
|---|---|
| tune_L_v/d, lag_L, vreg_gain_L | line and phase buffers; vctrl ramps down from 1.6 V to 0 V and back, with the reference period following the delay. The mean of the two ramps is the settled curve and their distance the lag; the table is scaled to the delay settled at VMID before the ramps, and a 30 mV step of vreg there gives its gain |
| edge_loss_L_45, _55 | the line held where D is 1.4 periods of its band end (800 MHz fast, 600 MHz slow), the reference period shrinking from D/0.9 to D/1.6 cycle by cycle; the largest D/T carried before CLK8 misses an edge |
| pump_up/dn_c, pump_top, pump_bottom | pumps held in UP and DN: operating points at VMID at codes 0, 1, 3 and 7 (the branches add), and a ramp of vctrl at code 0 for where each current falls to half |
| pfd_current_c, pfd_offset_c | PFD driving a pump on its own MIM capacitor, obs8 a period plus -20 ps and then +20 ps behind obs0, at codes 0, 1, 3 and 7; the charge of each cycle read from vctrl, codes between interpolated |
| c_loop, reset_tau | vctrl with pump, comparators and line control attached: .ac for the capacitance, and vctrl_rst from 0 V for the 1/e time |
| v_lo, v_hi, v_hyst, vmid | comparators on a slow vctrl ramp down and up |
| window, late7_ratio, late3_ratio, kick_watchdog | aflc and lock_sampler on ideal taps at 800 MHz: obs8 ramped out of the window on each side, D ramped through 8T/7 and 4T/3, one kick closed by obs3 and one by the watchdog |
| reg_switch_dip, reg_resume_dip, reg_tau | bias and regulator settled under a line's load, then the step of a line switch (either way) or of a line that starts passing edges (idle current to the full current); the largest dip with its sign and the longest 1/e recovery |

`make params` runs the measurements and the fit at the three corners (`model/params.toml`) and copies the files to
`model/params/<corner>.spice`, which the logic bench reads. The files must be made again when a line, pump,
regulator or loop cell changes.

## Runs and figures

| figure | runs |
|---|---|
| ref_over_pole_max, ref_over_pole_min | cold starts with calibration on each line, at the references that lock it 30 mV inside each comparator threshold (held to 600 to 800 MHz), at 45 and 55 % duty; a = K_DL * pfd_current(code) / c_loop where the run ends |
| false_locks, start_points | warm starts on each forced line from four vctrl between 0 V and pump_top, at 600 and 800 MHz and 45 and 55 % duty (32 runs); a run that ends unlocked, off the period by more than the window, or with cal_fail or range_fail counts |
| lock_time_us | full start-ups from vctrl = 0 V at 600 MHz (fast line, then a switch to the slow line) and 800 MHz, at both duties, from the end of the regulator wait to the lock flag; a run that never locks counts with the time it ran |
| step_error_pct | `agreement`: the fast line at 800 MHz, code 1, controls held, started at the model's lock point; a charge pulled out of vctrl at cycle 14 lengthens D by about 100 ps, and a kick request follows at cycle 34. The largest error of the model against the transistors from the step to the kick, as a percentage of the step |

Every run of the model stops 100 ns after the lock flag, or at 5 µs.

## Limitations

- The lag of the transistor line has a fast part of about one period and a slow part of several nanoseconds; the
  model has one time constant, the mean delay of the two.
- The transistor line creeps by a few percent for about 15 ns after it starts, which the model does not have; the
  agreement run settles before its step for that reason.
- edge_loss is a single ratio of D/T for each duty, measured at one vctrl. A line that loses pulses more easily
  when it is more starved is represented by its behaviour near D = 1.4T.
