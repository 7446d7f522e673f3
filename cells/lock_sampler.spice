.subckt lock_sampler_flop d clk q qn vdd vss
* SAMPLE STAGE
XMP1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two pfets in series
XMP2 a clk x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two pfets in series
XMN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light data load

* PRECHARGE STAGE
XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: precharge has half a cycle
XMN2 b a y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: fast fall of b
XMN3 y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: fast fall of b

* HOLD STAGE
XMP4 hold b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN4 hold clk z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: slow stack limits the dip
XMN5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: slow stack limits the dip

* OUTPUT
XMP5 q hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: low trip point
XMN6 q hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: low trip point
XMP6 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMN7 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* WIRES
cw_a a vss 0.5f $ wire estimate
cw_b b vss 0.5f $ wire estimate
cw_hold hold vss 0.5f $ wire estimate
cw_q q vss 1f $ wire estimate
cw_qn qn vss 1f $ wire estimate
.ends lock_sampler_flop

.subckt lock_sampler_phase_flop d clk q qn vdd vss
* SAMPLE STAGE
* Clock pfet at vdd, as in the aflc samplers, for a short setup on a falling d.
XMP1 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x: keeps x1 at vdd while a charges
XMP2 a d x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two pfets in series, obs0 load kept
XMN1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light data load

* PRECHARGE STAGE
XMP3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: precharge has half a cycle
XMN2 b a y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: fast fall of b
XMN3 y clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: fast fall of b

* HOLD STAGE
XMP4 hold b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN4 hold clk z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: slow stack limits the dip
XMN5 z b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: slow stack limits the dip

* OUTPUT
XMP5 q hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: low trip point
XMN6 q hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: low trip point
XMP6 qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMN7 qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* WIRES
cw_a a vss 0.5f $ wire estimate
cw_b b vss 0.5f $ wire estimate
cw_hold hold vss 0.5f $ wire estimate
cw_q q vss 1f $ wire estimate
cw_qn qn vss 1f $ wire estimate
.ends lock_sampler_phase_flop

.subckt lock_sampler vdd vss obs0 obs1 obs3 obs8 upper clr in_win q3 late7 late3
* Q3 SAMPLER
* The same flop as the aflc phase samplers, so Q3 has their setup.
Xsample3 obs0 obs3 q3 q3n vdd vss lock_sampler_phase_flop

* LOCK WINDOW
* Each edge is sampled by the other one delayed through a poly resistor into the gate of the clock inverter.
* The RC delay moves over the corners by about half as much as an inverter delay, and the extra load on the
* data side takes out most of the rest, so W stays near 40 ps from ss to ff. Both edges see the same
* circuit, which keeps the window centred and the tap loads equal.
XMPin0 obs0_b obs0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: drives the data and clock branches
XMNin0 obs0_b obs0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light tap load
XMPdata0 obs0_data obs0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMNdata0 obs0_data obs0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMPload0 vdd obs0_data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data load: slows the data side at ss
XMNload0 vss obs0_data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data load: slows the data side at ss
XRwin0 obs0_b obs0_slow vss sky130_fd_pr__res_xhigh_po_0p35 l=1.7 $ about 11 kOhm: sets W
XMPclk0 obs0_late obs0_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x: drives a sampler clock
XMNclk0 obs0_late obs0_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: drives a sampler clock
XMPin8 obs8_b obs8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: drives the data and clock branches
XMNin8 obs8_b obs8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min: light tap load
XMPdata8 obs8_data obs8_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMNdata8 obs8_data obs8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMPload8 vdd obs8_data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data load: slows the data side at ss
XMNload8 vss obs8_data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ data load: slows the data side at ss
XRwin8 obs8_b obs8_slow vss sky130_fd_pr__res_xhigh_po_0p35 l=1.7 $ about 11 kOhm: sets W
XMPclk8 obs8_late obs8_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 4x: drives a sampler clock
XMNclk8 obs8_late obs8_slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: drives a sampler clock
Xearly8 obs8_data obs0_late early8 early8_b vdd vss lock_sampler_flop
Xearly0 obs0_data obs8_late early0 early0_b vdd vss lock_sampler_flop
XMP3 in_win_b early8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP4 in_win_b early0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN3 in_win_b early8 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMN4 n1 early0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMP5 in_win in_win_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMN5 in_win in_win_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* LATE 8T/7 FLAG
* The set side is taken from the inverted flop output, whose only glitch goes low, so a
* sampling glitch can never set the flag.
Xlate7 obs8 obs1 seen8 set7 vdd vss lock_sampler_flop
XMP6 p1 clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMP7 late7 late7_b p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMN6 late7 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN7 late7 late7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP8 p2 set7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMP9 late7_b late7 p2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMN8 late7_b set7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN9 late7_b late7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* LATE 4T/3 FLAG
XMP10 upper_b upper vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: balanced inverter
XMN10 upper_b upper vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
Xlate3 upper_b obs1 upper_seen_b set3 vdd vss lock_sampler_flop
XMP11 p3 clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMP12 late3 late3_b p3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMN11 late3 clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN12 late3 late3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMP13 p4 set3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMP14 late3_b late3 p4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x: two in series
XMN13 late3_b set3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min
XMN14 late3_b late3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min

* OBS8 LOAD MATCH
* obs0 also feeds three aflc samplers and two forcing gates. These dummies give obs8 the
* same load, so the pfd sees equal edges on both inputs.
XMP21 dummy_x1 obs8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an aflc sampler input
XMP22 dummy_a1 vdd dummy_x1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an aflc sampler input
XMN21 dummy_a1 obs8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as an aflc sampler input
XMP23 dummy_x2 obs8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an aflc sampler input
XMP24 dummy_a2 vdd dummy_x2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an aflc sampler input
XMN22 dummy_a2 obs8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as an aflc sampler input
XMP25 dummy_x3 obs8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an aflc sampler input
XMP26 dummy_a3 vdd dummy_x3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as an aflc sampler input
XMN23 dummy_a3 obs8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as an aflc sampler input
XMP27 vdd obs8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a forcing gate input
XMN24 vss obs8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a forcing gate input
XMP28 vdd obs8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a forcing gate input
XMN25 vss obs8 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as a forcing gate input

* WIRES
cw_obs0 obs0 vss 2f $ wire estimate
cw_obs8 obs8 vss 1.85f $ wire estimate, trimmed so obs8 matches the obs0 load of aflc, lock_sampler and edge_div
cw_q3 q3 vss 3f $ wire estimate
cw_obs0_b obs0_b vss 1f $ wire estimate
cw_obs0_slow obs0_slow vss 0.5f $ wire estimate
cw_obs0_late obs0_late vss 1f $ wire estimate
cw_obs0_data obs0_data vss 1f $ wire estimate
cw_obs8_b obs8_b vss 1f $ wire estimate
cw_obs8_slow obs8_slow vss 0.5f $ wire estimate
cw_obs8_late obs8_late vss 1f $ wire estimate
cw_obs8_data obs8_data vss 1f $ wire estimate
cw_early8 early8 vss 1f $ wire estimate
cw_early0 early0 vss 1f $ wire estimate
cw_in_win in_win vss 3f $ wire estimate
cw_set7 set7 vss 1f $ wire estimate
cw_set3 set3 vss 1f $ wire estimate
cw_late7 late7 vss 2f $ wire estimate
cw_late3 late3 vss 2f $ wire estimate
.ends lock_sampler
