* Hand-written from the first-cut tt figures (lines, vcmp, cpump, lock_sampler, aflc benches), not generated
* by model/fit.py. Lag, edge loss, regulator and pump limits are the design budgets, not measurements.
.param tune_fast_n = 4
.param tune_fast_v0 = 0
.param tune_fast_d0 = 2.627e-09
.param tune_fast_v1 = 0.78
.param tune_fast_d1 = 1.477e-09
.param tune_fast_v2 = 1
.param tune_fast_d2 = 1.201e-09
.param tune_fast_v3 = 1.26
.param tune_fast_d3 = 9.92e-10
.param lag_fast = 0.54e-9
.param edge_loss_fast_45 = 1.4
.param edge_loss_fast_55 = 1.4
.param vreg_gain_fast = -1e-09
.param tune_slow_n = 4
.param tune_slow_v0 = 0
.param tune_slow_d0 = 3.601e-09
.param tune_slow_v1 = 0.78
.param tune_slow_d1 = 1.927e-09
.param tune_slow_v2 = 1
.param tune_slow_d2 = 1.555e-09
.param tune_slow_v3 = 1.26
.param tune_slow_d3 = 1.172e-09
.param lag_slow = 0.54e-9
.param edge_loss_slow_45 = 1.4
.param edge_loss_slow_55 = 1.4
.param vreg_gain_slow = -1.3e-09
.param pump_up_0 = 4e-05
.param pump_dn_0 = 4e-05
.param pump_up_1 = 8e-05
.param pump_dn_1 = 8e-05
.param pump_up_2 = 0.00012
.param pump_dn_2 = 0.00012
.param pump_up_3 = 0.00016
.param pump_dn_3 = 0.00016
.param pump_up_4 = 0.0002
.param pump_dn_4 = 0.0002
.param pump_up_5 = 0.00024
.param pump_dn_5 = 0.00024
.param pump_up_6 = 0.00028
.param pump_dn_6 = 0.00028
.param pump_up_7 = 0.00032
.param pump_dn_7 = 0.00032
.param pump_top = 1.5
.param pump_bottom = 0.2
.param c_loop = 1e-12
.param phase_offset = 1.1e-11
.param v_lo = 0.78
.param v_hi = 1.26
.param v_hyst = 0.025
.param vmid = 1.0
.param reset_tau = 5.3e-09
.param window = 4e-11
.param late7_ratio = 1.142857
.param late3_ratio = 1.333333
.param kick_watchdog = 1.31
.param reg_switch_dip = 0.02
.param reg_resume_dip = 0.05
.param reg_tau = 120e-9
