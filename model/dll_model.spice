* Phase-domain loop of snetapclock, one reference cycle at a time.
* Delays are carried on nodes in nanoseconds (1 V = 1 ns). The deck that includes this file sets the fitted
* parameters, the run's period, duty, the time reset_from at which vctrl_rst starts to act, dll_ctrl's outputs as
* digital nodes (sel_fast code2 code1 code0 vctrl_rst aflc_en kick flag_clr), the functions tune_fast(v) and
* tune_slow(v) from the tuning tables, and pfd_charge(c, e), the PFD's charge of one cycle in fC at code c for an
* error of e ps at its inputs.

.param ns = 1e-9
.param steep = 12
.param period_ns = {period/ns}
.param window_ns = {window/ns}

* AFLC SAMPLES AND REGIONS
.func sample(n, x) {u(duty - (n*x/8 - floor(n*x/8)))}
.func upper_of(x) {max(1 - sample(2, x), max((1 - sample(4, x))*sample(6, x), sample(4, x)*(1 - sample(3, x))))}
.func under_of(x) {sample(2, x)*sample(3, x)*sample(4, x)*sample(6, x)}

* PUMP BY CODE
* A long pulse (forcing, kick) delivers the DC current. The PFD's short pulses follow the charge law measured on the
* PFD and pump together, against the error at the PFD's inputs (the observer taps).
.func i_up(c) {pwl(c, 0,pump_up_0, 1,pump_up_1, 2,pump_up_2, 3,pump_up_3, 4,pump_up_4, 5,pump_up_5, 6,pump_up_6, 7,pump_up_7)}
.func i_dn(c) {pwl(c, 0,pump_dn_0, 1,pump_dn_1, 2,pump_dn_2, 3,pump_dn_3, 4,pump_dn_4, 5,pump_dn_5, 6,pump_dn_6, 7,pump_dn_7)}
.func kick_loss(c) {pwl(c, 0,kick_loss_0, 1,kick_loss_1, 2,kick_loss_2, 3,kick_loss_3, 4,kick_loss_4, 5,kick_loss_5, 6,kick_loss_6, 7,kick_loss_7)}
.func up_room(v) {max(0, min(1, (pump_top - v)/5m))}
.func dn_room(v) {max(0, min(1, (v - pump_bottom)/5m))}

* LINE BY SELECTION
.func pick(s, fast, slow) {s*fast + (1 - s)*slow}
.func edge_loss_at(low, high) {low + (duty - 0.45)/0.1*(high - low)}

* REFERENCE
* ref is CLK0 as a 0/1 level, rising at every multiple of the period: a smooth shape with edges of about 40 ps, so
* that the solver meets no breakpoints. The PFD's charge of each cycle is delivered while ref is high, spread by
* ref_area (the integral of ref over one cycle, set with the run), so that the pump current is a plain function of
* the error and needs no picosecond steps.
bref ref 0 v = 0.5 + 0.5*tanh(steep*(cos(2*pi*(time - duty*period/2)/period) - cos(pi*duty)))
aref [ref] [ref_d] level
adiv ref_d clk_div divide_by_8

* CONTROLS AS LEVELS
acontrols [sel_fast code2 code1 code0 vctrl_rst aflc_en] [sel code2_a code1_a code0_a rst_a en_a] level_out
bcode code 0 v = 4*v(code2_a) + 2*v(code1_a) + v(code0_a)

* LINE
* D_ss = tune_L(vctrl) + vreg_gain_L * dvreg. D follows D_ss through two lags in series, the short one first, which
* add up to lag_L.
bdss dss 0 v = pick(v(sel), tune_fast(v(vctrl)), tune_slow(v(vctrl))) + pick(v(sel), vreg_gain_fast, vreg_gain_slow)/ns*v(dvreg)
bfirst 0 d_first i = 1n*(v(dss) - v(d_first))/pick(v(sel), lag_fast_short, lag_slow_short)
cfirst d_first 0 1n
bdelay 0 d i = 1n*(v(d_first) - v(d))/pick(v(sel), lag_fast - lag_fast_short, lag_slow - lag_slow_short)
cdelay d 0 1n

* EDGES
* The line carries every edge while D <= edge_loss * T. A dead line clocks nothing below.
blive live_a 0 v = u(pick(v(sel), edge_loss_at(edge_loss_fast_45, edge_loss_fast_55), edge_loss_at(edge_loss_slow_45, edge_loss_slow_55))*period_ns - v(d))
alive [live_a] [live] level
agate [ref_d live] ref_live gate
aedge ref_live edge_clk edge_divider

* AFLC AND LOCK SAMPLER
* The flops take their sample on each carried CLK0 edge and hold it while the line is dead.
bregions_upper upper_now_a 0 v = upper_of(v(d)/period_ns)
bregions_under under_now_a 0 v = under_of(v(d)/period_ns)
bwin in_win_now_a 0 v = u(window_ns - abs(v(d) - period_ns))
blate7 late7_now_a 0 v = u(v(d) - late7_ratio*period_ns)
blate3 late3_now_a 0 v = u(v(d) - late3_ratio*period_ns)
asamples [upper_now_a under_now_a in_win_now_a late7_now_a late3_now_a]
+ [upper_now under_now in_win_now late7_now late3_now] level
aupper upper_now ref_live zero zero upper upper_b flop
aunder under_now ref_live zero zero under under_b flop
awin in_win_now ref_live zero zero in_win in_win_b flop
alate7 late7_now zero ref_live zero flag_clr late7 late7_b sticky
alate3 late3_now zero ref_live zero flag_clr late3 late3_b sticky
azero zero tie_low

* KICK ONE-SHOT
* A request starts one DN pulse in the next carried cycle, and the PFD stays off during that cycle and the one
* after. The pulse is min(T - D/8 - kick_short, watchdog * T) long, and the pump loses kick_loss of it while its
* DN branch starts. The charge is delivered during the low phase of ref in the kicked cycle: the digital edges lag
* the smooth ref by up to a time step, and the low phase stays inside the cycle.
akick1 kick ref_d zero zero kick1 kick1_b flop
akick2 kick1 ref_d zero zero kick2 kick2_b flop
akick3 kick2 ref_d zero zero kick3 kick3_b flop
akicked [kick1 kick2_b] kicked gate
aafter [kick2 kick3_b] kick_after gate
astate [kick kicked kick_after upper under live]
+ [kick_a kicked_a kick_after_a upper_a under_a live_d] level_out
bkick_width kick_width 0 v = max(0, v(live_d)*min(1 - v(d)/(8*period_ns) - kick_short/period, kick_watchdog)
+ + (1 - v(live_d))*kick_watchdog - kick_loss(v(code))/period)

* PUMP AND LOOP CAPACITOR
* All currents are into vctrl. Nothing but the reset moves vctrl while aflc_en is low.
bpd_en pd_en 0 v = v(en_a)*v(live_d)*(1 - v(upper_a))*(1 - v(under_a))*(1 - v(kick_a))*(1 - v(kicked_a))*(1 - v(kick_after_a))
berror error_ps 0 v = (v(d) - period_ns)*1000 + observer_skew*1e12
bcharge charge_fc 0 v = pfd_charge(v(code), v(error_ps))
bpfd 0 vctrl i = (1 - v(rst_a))*v(pd_en)*v(ref)/ref_area*1e-15
+ *(up_room(v(vctrl))*max(v(charge_fc), 0) + dn_room(v(vctrl))*min(v(charge_fc), 0))
bforce 0 vctrl i = (1 - v(rst_a))*v(en_a)*v(live_d)*v(ref)
+ *(v(upper_a)*i_up(v(code))*up_room(v(vctrl)) - v(under_a)*i_dn(v(code))*dn_room(v(vctrl)))
bkick 0 vctrl i = -(1 - v(rst_a))*v(en_a)*v(kicked_a)*i_dn(v(code))*dn_room(v(vctrl))*v(kick_width)
+ *period*(1 - v(ref))/(period - ref_area)
* A warm run ignores vctrl_rst until its warm-start bit is taken, because the logic holds vctrl_rst through its own
* reset and would otherwise wipe the start voltage.
breset 0 vctrl i = v(rst_a)*(time >= reset_from)*c_loop*(vmid - v(vctrl))/reset_tau
cloop vctrl 0 {c_loop}

* COMPARATORS
* Each trips at its threshold and releases v_hyst inside it.
aabove_hi [vctrl] [above_hi] cmp_hi_trip
aabove_release_hi [vctrl] [above_release_hi] cmp_hi_release
aabove_lo [vctrl] [above_lo] cmp_lo_trip
aabove_release_lo [vctrl] [above_release_lo] cmp_lo_release
ahi_release above_release_hi below_release_hi invert
alo_trip above_lo below_lo invert
acmp_hi zero zero above_hi below_release_hi cmp_hi cmp_hi_b flop
acmp_lo zero zero below_lo above_release_lo cmp_lo cmp_lo_b flop

* REGULATOR
* A line switch or a line that resumes passing edges sets dvreg to minus its dip, which then decays with reg_tau.
aswitch_late sel_fast sel_late settle
aswitch [sel_fast sel_late] switched toggled
alive_late live live_late settle
aresume_b live_late resume_b invert
aresume [live resume_b] resumed gate
aevents [switched resumed] [switched_a resumed_a] level_out
bdip 0 dvreg i = 0.2p*(v(switched_a)*(-reg_switch_dip - v(dvreg)) + v(resumed_a)*(-reg_resume_dip - v(dvreg)))
cvreg dvreg 0 1p
rvreg dvreg 0 {reg_tau/1p}

* DIGITAL MODELS
* Every gate and bridge has picosecond delays: the XSPICE default of 1 ns is most of a reference period.
.model level adc_bridge(in_low=0.49 in_high=0.51 rise_delay=1p fall_delay=1p)
.model cmp_hi_trip adc_bridge(in_low={v_hi - 0.1m} in_high={v_hi} rise_delay=1p fall_delay=1p)
.model cmp_hi_release adc_bridge(in_low={v_hi - v_hyst - 0.1m} in_high={v_hi - v_hyst} rise_delay=1p fall_delay=1p)
.model cmp_lo_trip adc_bridge(in_low={v_lo - 0.1m} in_high={v_lo} rise_delay=1p fall_delay=1p)
.model cmp_lo_release adc_bridge(in_low={v_lo + v_hyst - 0.1m} in_high={v_lo + v_hyst} rise_delay=1p fall_delay=1p)
.model level_out dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)
.model gate d_and(rise_delay=1p fall_delay=1p)
.model any d_or(rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model toggled d_xor(rise_delay=1p fall_delay=1p)
.model settle d_buffer(rise_delay=50p fall_delay=50p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model sticky d_jkff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model edge_divider d_fdiv(div_factor=32 high_cycles=16 rise_delay=1p fall_delay=1p)
.model divide_by_8 d_fdiv(div_factor=8 high_cycles=4 rise_delay=1p fall_delay=1p)
.model tie_low d_pulldown
