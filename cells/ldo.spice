.subckt ldo vdd vss en vref nbias vreg

* ENABLE INVERTER
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* INPUT STAGE TAILS
* Four nbias units in series give about 2.5 uA for each side.
XMta1 tail_a1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMta2 tail_a2 nbias tail_a1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMta3 tail_a3 nbias tail_a2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMta4 tail_a4 nbias tail_a3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMtae source_a en tail_a4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
XMtb1 tail_b1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMtb2 tail_b2 nbias tail_b1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMtb3 tail_b3 nbias tail_b2 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMtb4 tail_b4 nbias tail_b3 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
XMtbe source_b en tail_b4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch

* INPUT PAIR
* The pair is degenerated on purpose. A low input transconductance keeps the compensation capacitor
* on the first stage small while the loop still crosses over below the pass gate pole.
XMina amp vref source_a vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 2.5 uA
XMinb mirror feedback source_b vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMina
XRdeg source_a source_b vss sky130_fd_pr__res_xhigh_po_0p35 l=73 $ sets the input transconductance
XMlda mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L=2: mirror matching
XMldb amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMlda
cw_amp amp vss 3f $ wire estimate
cw_mirror mirror vss 2f $ wire estimate

* COMPENSATION
* The lag-lead network returns to vdd, not to vss, so the driver gate rides on the supply ripple.
XRzero amp zero vss sky130_fd_pr__res_xhigh_po_0p35 l=8 $ sets the zero and the loop crossover
XCcomp zero vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ integrating capacitor

* DRIVER
XMdrv drive amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ up to 75 uA
XMdn1 drive drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ driver mirror in
XMdn2 gate drive vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1:1 to the pass diode
XMdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=121.16 ps=142.32 $ pass gate tracks vdd, 1/20 of pass
cw_drive drive vss 3f $ wire estimate
cw_gate gate vss 20f $ wire estimate, long gate bus of the pass array

* PASS DEVICE
* Long enough for r_ds at 115 mV of headroom, wide enough for weak inversion at 1.5 mA.
XMpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2400 l=1 nf=240 ad=348 as=348.3 pd=2402.9 ps=2405.8 $ 20x XMdiode

* DISABLE
XMoffa amp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ driver off
XMoffg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass off

* FEEDBACK DIVIDER
XRtop vreg feedback vss sky130_fd_pr__res_xhigh_po_0p35 l=10 $ one unit
XRbot1 feedback bottom1 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8 $ nine units split in three
XRbot2 bottom1 bottom2 vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8 $ nine units split in three
XRbot3 bottom2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=26.8 $ nine units split in three
cw_feedback feedback vss 2f $ wire estimate

* DECOUPLING
XCdecap vss vreg vss vss sky130_fd_pr__nfet_01v8 w=2700 l=10 nf=54 ad=783 as=783 pd=3238 ps=3238 $ about 210 pF
cw_vreg vreg vss 50f $ wire estimate, vreg spans the line
.ends
