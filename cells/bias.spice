.subckt bias vdd vss en vref nbias pbias

* ENABLE INVERTER
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* BETA MULTIPLIER CORE
XMpa ncore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.5 uA, lvt for headroom at 1.71 V
XMpb pcore pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMpa
XMna ncore ncore vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 squares: weak inversion at 2.5 uA
XMnb pcore ncore source vss sky130_fd_pr__nfet_01v8 w=160 l=1 nf=8 ad=23.2 as=26.1 pd=169.16 ps=190.32 $ 8x XMna sets the PTAT drop
XRptat source vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ sets 2.5 uA at tt
cw_pcore pcore vss 3f $ wire estimate
cw_ncore ncore vss 3f $ wire estimate
cw_source source vss 2f $ wire estimate
XDsource vss source sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ keeps DC off the xhigh_po solution at hundreds of volts

* START-UP
* The pull-up is a long weak device, so the sense device holds start low with the core running and the
* leak stays below 0.2 uA.
XMsu start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up
XMss start ncore vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 2x core copy overrides the pull-up
XMsd start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ start low while off
XMsi pcore start ncore vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ injects start current
cw_start start vss 1f $ wire estimate

* DISABLE
XMoffp pcore en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core mirror off
XMoffn ncore enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core off
XMoffnb nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ nbias low when off
XMoffpb pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pbias high when off

* REFERENCE BRANCH
XMpref vref pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 4x core: 10 uA
XRref vref emitter vss sky130_fd_pr__res_xhigh_po_0p35 l=7.43 $ PTAT drop that cancels the V_BE slope
XQref vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40 $ V_BE at 10 uA, the falling half
* The xhigh_po model turns negative at hundreds of volts, and one operating point (ss, 35 C) parked the emitter
* at -1.5 GV with vref above vdd. A small junction to vss bounds the emitter and is reverse biased in use.
XDclamp vss emitter sky130_fd_pr__diode_pw2nd_05v5 area=0.25 perim=2 $ smallest junction, leaks under 1 pA
cw_vref vref vss 5f $ wire estimate
cw_emitter emitter vss 1f $ wire estimate

* NBIAS UNIT
XMpn nbias_diode pcore vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ 4x core: 10 uA
XMnbias nbias_diode nbias_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ shared nbias diode
* The gates hang on the diode through a low-pass, so the mirror's supply ripple does not reach the unit currents.
XRnbias nbias_diode nbias vss sky130_fd_pr__res_high_po_0p35 l=54 $ 50 kohm: pole near 1.5 MHz with XCnbias
cw_nbias_diode nbias_diode vss 1f $ wire estimate
cw_nbias nbias vss 10f $ wire estimate, runs to every block

* PBIAS UNIT
XMnp pbias nbias_diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one nbias unit
XMpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ shared pbias diode
cw_pbias pbias vss 10f $ wire estimate, runs to every block

* SUPPLY RIPPLE FILTERS
* Each output is held to its own rail through 20 MHz, so 50 mV of supply ripple leaves vref and the unit
* currents almost still.
XCpbias pbias vdd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1.7 pF to vdd
XCvref vss vref vss vss sky130_fd_pr__nfet_01v8 w=60 l=10 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 5 pF: pole near 0.6 MHz
XCnbias vss nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=10 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 pF to vss
.ends
