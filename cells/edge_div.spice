.subckt edge_div_toggle clk rstb hold vdd vss
* SAMPLE STAGE
XMP1 x1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: power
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

* WIRES
cw_a a vss 0.5f $ wire estimate
cw_b b vss 0.5f $ wire estimate
cw_hold hold vss 0.5f $ wire estimate
.ends edge_div_toggle

.subckt edge_div vdd vss in rstb edge_clk
* RIPPLE COUNTER
* Each hold node clocks the next stage without an output inverter, which saves a fifth of the power. A reset
* holds every hold node high and the count at zero, even with the later stages unclocked.
Xstage1 in rstb hold1 vdd vss edge_div_toggle
Xstage2 hold1 rstb hold2 vdd vss edge_div_toggle
Xstage3 hold2 rstb hold3 vdd vss edge_div_toggle
Xstage4 hold3 rstb hold4 vdd vss edge_div_toggle
Xstage5 hold4 rstb hold5 vdd vss edge_div_toggle

* OUTPUT DRIVER
XMP1 edge_clk hold5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: one synchroniser flop and wire
XMN1 edge_clk hold5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* WIRES
cw_hold1 hold1 vss 1f $ wire estimate
cw_hold2 hold2 vss 1f $ wire estimate
cw_hold3 hold3 vss 1f $ wire estimate
cw_hold4 hold4 vss 1f $ wire estimate
cw_hold5 hold5 vss 1f $ wire estimate
cw_edge_clk edge_clk vss 5f $ wire estimate
.ends edge_div
