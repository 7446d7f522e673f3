.subckt div8_toggle clk rstb q vdd vss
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
.ends div8_toggle

.subckt div8 vdd vss in rstb clk_div
* RIPPLE COUNTER
* A reset holds every hold node high and the count at zero, even with the later stages
* unclocked, because each stage is reset on both its dynamic nodes.
Xstage1 in rstb half vdd vss div8_toggle
Xstage2 half rstb quarter vdd vss div8_toggle
Xstage3 quarter rstb eighth vdd vss div8_toggle

* OUTPUT DRIVER
XMP1 eighth_b eighth vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMN1 eighth_b eighth vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP2 clk_div eighth_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 6x: 20 fF of logic clock
XMN2 clk_div eighth_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x: 20 fF of logic clock

* WIRES
cw_half half vss 1f $ wire estimate
cw_quarter quarter vss 1f $ wire estimate
cw_eighth_b eighth_b vss 1f $ wire estimate
cw_clk_div clk_div vss 5f $ wire estimate
.ends div8
