.subckt edge_div_toggle clk rstb q vdd vss
* SAMPLE STAGE
XMP1 x1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x: two pfets in series
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x: two pfets in series
XMN1 a hold n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMN2 n1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMP3 a rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power

* PRECHARGE STAGE
XMP4 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMN3 b a y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMN4 y clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power

* HOLD STAGE
XMP5 hold b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMN5 hold clk z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMN6 z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMP6 hold rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power

* OUTPUT
XMP7 q hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ 1.5x: near-balanced inverter
XMN7 q hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power

* WIRES
cw_a a vss 0.5f $ wire estimate
cw_b b vss 0.5f $ wire estimate
cw_hold hold vss 0.5f $ wire estimate
cw_q q vss 1f $ wire estimate
.ends edge_div_toggle

.subckt edge_div vdd vss in rstb edge_clk
* RIPPLE COUNTER
* A reset holds every hold node high and the count at zero, even with the later stages unclocked.
Xstage1 in rstb q1 vdd vss edge_div_toggle
Xstage2 q1 rstb q2 vdd vss edge_div_toggle
Xstage3 q2 rstb q3 vdd vss edge_div_toggle
Xstage4 q3 rstb q4 vdd vss edge_div_toggle
Xstage5 q4 rstb q5 vdd vss edge_div_toggle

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
