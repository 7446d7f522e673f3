.subckt pfd vdd vss ref fb clk4 en force_up force_dn up upb dn dnb

* UP FLOP
XMPup_reset up_stack1 both vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge stack, ref and fb see equal loads
XMPup_disarm up_stack2 disarm up_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge stack
XMPup_clock up_armed ref up_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge stack
XMNup_reset up_armed both vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast clear: sets the reset pulse
XMNup_disarm up_armed disarm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XMPup_hold up_held up_armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives merge gate and reset NOR
XMNup_eval up_held ref up_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair, 1.5x
XMNup_foot up_foot up_armed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair, 1.5x

* DN FLOP
XMPdn_reset dn_stack1 both vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge stack, ref and fb see equal loads
XMPdn_disarm dn_stack2 disarm dn_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge stack
XMPdn_clock dn_armed fb dn_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge stack
XMNdn_reset dn_armed both vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast clear: sets the reset pulse
XMNdn_disarm dn_armed disarm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XMPdn_hold dn_held dn_armed vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives merge gate and reset NOR
XMNdn_eval dn_held fb dn_foot vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair, 1.5x
XMNdn_foot dn_foot dn_armed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ stacked pair, 1.5x

* RESET
* The NOR clears both flops directly. Arming enters each flop through its own precharge and clear devices, so the timed reset path holds no arming gate.
XMPboth_up both_stack up_held vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series drive four gates
XMPboth_dn both dn_held both_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series drive four gates
XMNboth_up both up_held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: falling edge is not timed
XMNboth_dn both dn_held vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: falling edge is not timed

* ARMING FLOP
* The flop's inverted output holds the PFD in reset directly. A gate for en here cost the release more than a quarter period at ss.
XMParm_in1 arm_stack en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: en is a slow level
XMParm_in2 arm_x clk4 arm_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: en is a slow level
XMNarm_in arm_x en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: en is a slow level
XMParm_pre arm_y clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: en is a slow level
XMNarm_eval arm_y arm_x arm_n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: en is a slow level
XMNarm_clk1 arm_n1 clk4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: en is a slow level
XMParm_out disarm arm_y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast release after clk4
XMNarm_clk2 disarm clk4 arm_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast release after clk4
XMNarm_low arm_n2 arm_y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast release after clk4

* UP MERGE AND DRIVERS
XMPup_forceinv force_up_b force_up vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: force pulses are slow
XMNup_forceinv force_up_b force_up vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: force pulses are slow
XMPup_merge_held up_merged up_held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMPup_merge_force up_merged force_up_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMNup_merge_held up_merged up_held up_merge_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMNup_merge_force up_merge_n force_up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMPup_inv up_mid up_merged vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized against the pass gate delay
XMNup_inv up_mid up_merged vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMNup_pass up_passed vdd up_merged vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always on: stands in for an inverter delay
XMPup_pass up_passed vss up_merged vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always on: stands in for an inverter delay
XMPup_drive up up_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch and dummy gates
XMNup_drive up up_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump switch and dummy gates
XMPup_driveb upb up_passed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch and dummy gates
XMNup_driveb upb up_passed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump switch and dummy gates

* DN MERGE AND DRIVERS
XMPdn_forceinv force_dn_b force_dn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum: force pulses are slow
XMNdn_forceinv force_dn_b force_dn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: force pulses are slow
XMPdn_merge_held dn_merged dn_held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMPdn_merge_force dn_merged force_dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMNdn_merge_held dn_merged dn_held dn_merge_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMNdn_merge_force dn_merge_n force_dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on both sides
XMPdn_inv dn_mid dn_merged vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sized against the pass gate delay
XMNdn_inv dn_mid dn_merged vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
XMNdn_pass dn_passed vdd dn_merged vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always on: stands in for an inverter delay
XMPdn_pass dn_passed vss dn_merged vdd sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ always on: stands in for an inverter delay
XMPdn_drive dn dn_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch and dummy gates
XMNdn_drive dn dn_mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump switch and dummy gates
XMPdn_driveb dnb dn_passed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pump switch and dummy gates
XMNdn_driveb dnb dn_passed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pump switch and dummy gates

* WIRES
cw_both both vss 3f $ wire estimate
cw_up_held up_held vss 2f $ wire estimate
cw_dn_held dn_held vss 2f $ wire estimate
cw_up_merged up_merged vss 2f $ wire estimate
cw_dn_merged dn_merged vss 2f $ wire estimate
cw_up up vss 3f $ wire estimate
cw_upb upb vss 3f $ wire estimate
cw_dn dn vss 3f $ wire estimate
cw_dnb dnb vss 3f $ wire estimate
.ends
