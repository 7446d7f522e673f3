.subckt edge_div vdd vss in rstb edge_clk
* RIPPLE COUNTER
* The stages are div8's toggle flop, so a reset holds the count at zero with the later stages unclocked.
Xstage1 in rstb q1 vdd vss div8_toggle
Xstage2 q1 rstb q2 vdd vss div8_toggle
Xstage3 q2 rstb q3 vdd vss div8_toggle
Xstage4 q3 rstb q4 vdd vss div8_toggle
Xstage5 q4 rstb q5 vdd vss div8_toggle

* OUTPUT DRIVER
XMP1 q5_b q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMN1 q5_b q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP2 edge_clk q5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: one synchroniser flop and wire
XMN2 edge_clk q5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* WIRES
cw_q1 q1 vss 1f $ wire estimate
cw_q2 q2 vss 1f $ wire estimate
cw_q3 q3 vss 1f $ wire estimate
cw_q4 q4 vss 1f $ wire estimate
cw_q5_b q5_b vss 1f $ wire estimate
cw_edge_clk edge_clk vss 5f $ wire estimate
.ends edge_div
