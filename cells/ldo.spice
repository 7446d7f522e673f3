.subckt ldo vdd vss en vref nbias vreg

* ENABLE INVERTER
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* FIRST STAGE
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit: 10 uA
XMtaile source en tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
XMina amp feedback source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion at 5 uA
XMinb mirror vref source vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMina
XMlda mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt: headroom at 1.71 V
XMldb amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMlda
cw_amp amp vss 3f $ wire estimate
cw_mirror mirror vss 2f $ wire estimate
cw_source source vss 2f $ wire estimate

* SECOND STAGE
* Every stage after the input pair is referenced to vdd, so the pass gate follows the supply ripple and the pass
* device sees almost none of it. A second stage referenced to vss put 20 MHz ripple on the gate.
XMcs drive amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2x XMldb: 10 uA, no systematic offset
XMcsload drive nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit: 10 uA
cw_drive drive vss 3f $ wire estimate

* MILLER COMPENSATION
* Above the zero the second stage is a 75 kohm transimpedance, so a dip on vreg reaches the pass driver through a
* proportional path within nanoseconds, and the capacitor only removes the static error.
XCcomp amp zero sky130_fd_pr__cap_mim_m3_1 w=25.5 l=25.5 $ 1.3 pF: zero near 1.6 MHz
XRzero zero drive vss sky130_fd_pr__res_high_po_0p35 l=81 $ 75 kohm: proportional gain above the zero

* PASS DRIVER
* The pass device mirrors a diode at 1/11 of its width, so the gate node stays low impedance and its pole follows
* the load current, as the loop crossover does.
XMdrv nmirror drive vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ regular threshold: lvt leaks at 125 C
XMdn1 nmirror nmirror vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ mirror input
XMdn2 gate nmirror vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 8x XMdn1
XMdiode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=145 l=0.35 nf=15 ad=21.0 as=23.2 pd=150.8 ps=165.4 $ 1/11 of the pass
cw_nmirror nmirror vss 2f $ wire estimate
cw_gate gate vss 20f $ wire estimate, gate bus of the pass array

* PASS DEVICE
* Regular threshold: at 1 mA it is in weak inversion with 1.4 kohm of r_ds at 160 mV (ss), and off it leaks under
* 1 nA at 125 C, where an lvt device of this size leaks 50 uA and lifts an idle vreg.
XMpass vreg gate vdd vdd sky130_fd_pr__pfet_01v8 w=1600 l=0.35 nf=160 ad=232 as=232.3 pd=1602.9 ps=1605.8 $ short: 3 pF of gate

* DISABLE
XMoffa amp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage off
XMoffd drive en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ driver off against the stage load
XMoffn nmirror enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror off
XMoffg gate en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass off

* FEEDBACK DIVIDER
* Twenty-nine equal units set vreg to 29/25 of vref. The divider is high_po because the xhigh_po model goes
* negative at hundreds of volts, and the operating point once settled with this divider at 500 V.
XRtop1 vreg top1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 10 kohm unit, four above the tap
XRtop2 top1 top2 vss sky130_fd_pr__res_high_po_0p35 l=10
XRtop3 top2 top3 vss sky130_fd_pr__res_high_po_0p35 l=10
XRtop4 top3 feedback vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot1 feedback bottom1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 25 units below the tap
XRbot2 bottom1 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot3 bottom2 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot4 bottom3 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot5 bottom4 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot6 bottom5 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot7 bottom6 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot8 bottom7 bottom8 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot9 bottom8 bottom9 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot10 bottom9 bottom10 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot11 bottom10 bottom11 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot12 bottom11 bottom12 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot13 bottom12 bottom13 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot14 bottom13 bottom14 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot15 bottom14 bottom15 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot16 bottom15 bottom16 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot17 bottom16 bottom17 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot18 bottom17 bottom18 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot19 bottom18 bottom19 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot20 bottom19 bottom20 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot21 bottom20 bottom21 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot22 bottom21 bottom22 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot23 bottom22 bottom23 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot24 bottom23 bottom24 vss sky130_fd_pr__res_high_po_0p35 l=10
XRbot25 bottom24 vss vss sky130_fd_pr__res_high_po_0p35 l=10
XCff vreg feedback sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 0.65 pF: divider flat through the crossover
cw_feedback feedback vss 2f $ wire estimate

* DECOUPLING
XCdecap vss vreg vss vss sky130_fd_pr__nfet_01v8 w=5150 l=10 nf=103 ad=747 as=747 pd=5253 ps=5253 $ 400 pF: a resuming line dips vreg under 50 mV
cw_vreg vreg vss 50f $ wire estimate, vreg spans the line
.ends
