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
  D_ss through two lags in series, lag_L_short and then lag_L - lag_L_short.
- The line carries every edge while D <= edge_loss * T, with edge_loss taken for the reference's duty. A dead line
  clocks none of the flops below, stops edge_clk and moves no charge.
- The AFLC samples Q_n = (frac(n D / 8T) < d) for n = 2, 3, 4, 6 on each carried edge and decodes upper and under as
  the aflc cell does. Under forces DN and upper forces UP for the high time of CLK0, at the DC pump current.
- In the window, with no kick request, no kicked cycle and not the cycle after it, the PFD and pump deliver the
  charge of their measured law at the code, for the error D - T + observer_skew at the PFD's inputs. UP above pump_top
  and DN below pump_bottom are cut off.
- A kick request starts one DN pulse in the next carried cycle. It lasts min(T - D/8 - kick_short, kick_watchdog * T),
  or kick_watchdog * T on a dead line, and delivers I_dn over that time less kick_loss(code).
- late7 and late3 set when D passes late7_ratio * T and late3_ratio * T and hold until flag_clr. in_win is
  |D - T| < window, sampled once a cycle.
- cmp_hi sets above v_hi and clears below v_hi - v_hyst; cmp_lo sets below v_lo and clears above v_lo + v_hyst.
- vctrl_rst holds the pump and relaxes vctrl to vmid with reset_tau. A warm run takes vctrl_rst only from the tick
  after its warm-start bit is written, because dll_ctrl holds vctrl_rst through its own reset and would otherwise
  return every start voltage to vmid before the warm start begins.
- A line switch sets dvreg to -reg_switch_dip and a line that starts passing edges again sets it to -reg_resume_dip;
  either decays with reg_tau.

The reference is a smooth level with edges of about 40 ps, so the solver meets no breakpoints, and the PFD's charge
of a cycle is spread over the high time of CLK0. A run of 1 µs at 800 MHz takes about 4000 time points. XSPICE
gates, flops and bridges are given picosecond delays, because their default of 1 ns is most of a reference period.
The digital edges taken from the smooth reference lag it by up to a time step; the kick's charge is therefore
delivered in the low phase of CLK0, which lies inside the kicked cycle whatever that lag.

Several parts depart from the plain loop equations, because the circuits do, and the parameter file carries the
extra names:

- The PFD's charge per cycle is a table against the error at its inputs (pfd_e<i>, pfd_q_<c>_<i>), measured on the
  PFD and pump together. At tt it rises by about twice the DC current per second of error within 10 ps of its zero
  and by about the DC current beyond; beyond the table it grows at the DC current. pfd_current and pfd_offset are its
  slope and zero, the offset counted in CLK8 - CLK0 - T; phase_offset is pfd_offset_0.
- The PFD compares the observer taps, whose delay runs observer_skew longer than CLK8 - CLK0.
- The line follows vctrl through two lags in series, so its delay starts to move slowly after a step, and an edge
  takes the line's delay lag_L_read of its flight after its launch.
- The kick loses kick_short to the aflc's pulse and kick_loss to the pump's DN branch starting.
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
| tune_L_v/d | line and phase buffers with the core's tap wires; vctrl ramps down from 1.6 V to 0.2 V and back, at 0.05 V/ns through the comparator window, with the reference period following the delay. The mean of the two ramps is the curve, scaled to pass through the lock bench's delay |
| lag_L, lag_L_short, lag_L_read, vreg_gain_L, c_loop | lock bench: the line where its table gives one period at its band end (800 MHz fast, 600 MHz slow), on the core's vctrl node with the pump idle and the comparators, settled for 10 cycles, then a 1 ns current pulse that should lengthen D by about 100 ps, then after 10 cycles a 30 mV step of vreg. Two lags in series are fitted to the edges' answer to the measured vctrl, with the point of its flight (a fraction of D after its launch, lag_L_read) at which an edge reads the line; c_loop is the pulse's charge over vctrl's fall, the mean of both lines |
| observer_skew | the fast line at its lock point for five cycles, with every receiver of the observer taps (PFD, aflc, lock_sampler, edge_div) and the core's wires; (obs8 - obs0) - (CLK8 - CLK0). Ideal taps give a skew several picoseconds off with the slow edges of a starved tap |
| edge_loss_L_45, _55 | the line held where D is 1.4 periods of its band end, or at V_lo when it cannot reach that (and at its lock point when it carries no edge there), the reference period shrinking from D to D/1.6 over eight cycles; the largest D/T carried before CLK8 misses an edge |
| pump_up/dn_c, pump_top, pump_bottom | pumps held in UP and DN: operating points at VMID at codes 0, 1, 3 and 7 (the branches add), and a ramp of vctrl at code 0 for where each current falls to half |
| pfd_e/q, pfd_current_c, pfd_offset_c, kick_loss_c | PFD driving a pump on its own MIM capacitor at the fast line's lock point, obs8 a period plus an error behind obs0; the error steps from +90 to -90 ps in eight levels of two cycles and back, and the charge of the second cycle of each level is read from vctrl. The law and its zero are those of the pass from the late side; pfd_current is the slope through the zero of the mean of both passes. Then one force_dn pulse of 7T/8 with the PFD disabled. Codes 0, 1 and 7; codes between take the law interpolated on the DC current and pfd_current interpolated the same way |
| reset_tau | vctrl with pump, comparators and line control attached: .ac for the capacitance (reported, and the size of the lock bench's pulse), and vctrl_rst from 0 V for the 1/e time |
| v_lo, v_hi, v_hyst, vmid | comparators on a slow vctrl ramp down and up |
| window, late7_ratio, late3_ratio, kick_watchdog, kick_short | aflc and lock_sampler on ideal taps at 800 MHz: obs8 ramped out of the window on each side, D ramped through 8T/7 and 4T/3, one kick closed by obs3 and one by the watchdog |
| reg_switch_dip, reg_resume_dip, reg_tau | bias and regulator settled under a line's load, then the step of a line switch (either way) or of a line that starts passing edges (idle current to the full current); the largest dip with its sign and the longest 1/e recovery |

The benches with the lock sampler run on KLU, because the default solver's operating point can leave its poly
resistors at 1e15 V. The receivers of the observer taps take about ten times the line's own simulation time, so only
the skew bench carries them, for five cycles, and the lock bench has the lumped 10 fF of the loop bench's pilot on each
observer tap.

`make params` runs the measurements and the fit at the three corners (`model/params.toml`) and copies the files to
`model/params/<corner>.spice`, which the logic bench reads. The files must be made again when a line, pump,
regulator or loop cell changes.

## Runs and figures

| figure | runs |
|---|---|
| ref_over_pole_max, ref_over_pole_min | cold starts with calibration on each line, at the references that lock it 30 mV inside each comparator threshold (held to 600 to 800 MHz), at 45 and 55 % duty; a = K_DL * pfd_current(code) / c_loop where the run ends, and f_ref / f_pole = 2 pi / \|ln(1 - a)\| for the sampled pole z = 1 - a |
| false_locks, start_points | warm starts on each forced line from four vctrl between 0 V and pump_top, at 600 and 800 MHz and 45 and 55 % duty (32 runs); a run that ends unlocked, off the period by more than the window, or with cal_fail or range_fail counts |
| lock_time_us | full start-ups from vctrl = 0 V at 600 MHz (fast line, then a switch to the slow line) and 800 MHz, at both duties, from the end of the regulator wait to the lock flag; a run that never locks counts with the time it ran |
| step_error_pct | `agreement`: the fast line at 800 MHz, code 1, controls held, started at the model's lock point with aflc_en low until cycle 12, while the line creeps after its start; a charge pulled out of vctrl at cycle 20 lengthens D by about 100 ps, and a kick request follows at cycle 40. The largest error of the model against the transistors from the step to the kick, as a percentage of the step, the model's delay for each transistor edge being read lag_fast_read of its flight after its launch |

Every run of the model stops 100 ns after the lock flag, or at 5 µs.

A gain above 1 puts the pole on the negative real axis, where the error changes sign every cycle. Its
f_ref / f_pole is then 2 or less, so such a run always misses the fast end of the pole window.

## Limitations

- The charge law is measured at one vctrl, the fast line's lock point at 800 MHz. The pump's zero moves by several
  picoseconds across the comparator window, so the static error of a lock far from that point is less exact.
- The pump's charge in a cycle depends on several cycles before it, and the model has one charge per error: the
  pump's dump node follows vctrl through a follower that rings at about 40 MHz at tt (schematic pump, scratch runs in
  the model-agreement note), and its offset from vctrl is shared into vctrl at each switch edge. The loop's law is
  the pass from the late side, which follows a loop recovering from a late error (the agreement step) and puts the
  zero early; a loop approaching from the early side sees less UP charge near zero than the law gives. The pole rows
  take the current of the mean of both passes, which a loop dithering about its lock point sees.
- The transistor line creeps by 1 to 5 % for about 15 ns after it starts passing edges, which the model does not
  have; the agreement run lets it creep out before the loop runs.
- edge_loss is a single ratio of D/T for each duty, measured at one vctrl. A line that loses pulses more easily
  when it is more starved is represented by its behaviour near D = 1.4T.
- The tuning table is held below 0.2 V and above 1.6 V.
