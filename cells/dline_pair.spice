.subckt dline_pair vreg vss ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8

* SELECT COMPLEMENT
* A 1.8 V select on these 1.5 V PMOS gates is simply off, so the complement is made on vreg.
XMPSEL sel_slow sel_fast vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum drive, static net
XMNSEL sel_slow sel_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drive, static net

* FAST LINE
Xfast_control vreg vss vctrl nbias sel_fast sel_slow pstarve_fast nstarve_fast dline_control ctl_w=3.9 min_w=1.8 min_l=2.4 $ 800 MHz at ss, -40 C; min_l widens the band for the overlap at ff, 125 C
Xfast_entry vreg vss ref refb sel_fast sel_slow entry_a_fast entry_b_fast dline_entry
Xfast_stage0 vreg vss entry_a_fast entry_b_fast a0_fast b0_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage1 vreg vss a0_fast b0_fast a1_fast b1_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage2 vreg vss a1_fast b1_fast a2_fast b2_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage3 vreg vss a2_fast b2_fast a3_fast b3_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage4 vreg vss a3_fast b3_fast a4_fast b4_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage5 vreg vss a4_fast b4_fast a5_fast b5_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage6 vreg vss a5_fast b5_fast a6_fast b6_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage7 vreg vss a6_fast b6_fast a7_fast b7_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage8 vreg vss a7_fast b7_fast a8_fast b8_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage9 vreg vss a8_fast b8_fast a9_fast b9_fast pstarve_fast nstarve_fast dline_stage
Xfast_stage10 vreg vss a9_fast b9_fast a10_fast b10_fast pstarve_fast nstarve_fast dline_stage

* SLOW LINE
* The same stages on a smaller control current, so both lines share one unstarved delay.
Xslow_control vreg vss vctrl nbias sel_slow sel_fast pstarve_slow nstarve_slow dline_control ctl_w=2.31 min_w=1.5 min_l=4.3 copy_w=16.5 $ min_l 4.3: 600 MHz at ff, 125 C, 1.89 V; copy_w: equal rise and fall at tt
Xslow_entry vreg vss ref refb sel_slow sel_fast entry_a_slow entry_b_slow dline_entry
Xslow_stage0 vreg vss entry_a_slow entry_b_slow a0_slow b0_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage1 vreg vss a0_slow b0_slow a1_slow b1_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage2 vreg vss a1_slow b1_slow a2_slow b2_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage3 vreg vss a2_slow b2_slow a3_slow b3_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage4 vreg vss a3_slow b3_slow a4_slow b4_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage5 vreg vss a4_slow b4_slow a5_slow b5_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage6 vreg vss a5_slow b5_slow a6_slow b6_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage7 vreg vss a6_slow b6_slow a7_slow b7_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage8 vreg vss a7_slow b7_slow a8_slow b8_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage9 vreg vss a8_slow b8_slow a9_slow b9_slow pstarve_slow nstarve_slow dline_stage
Xslow_stage10 vreg vss a9_slow b9_slow a10_slow b10_slow pstarve_slow nstarve_slow dline_stage

* TAP MULTIPLEXERS
* Tap k interpolates between the rising node of stage k and that of stage k+1 on the other rail. Every tap then
* lies (r + f)/2 from the next, whatever the rise and fall delays of a rail and the offset between the rails.
Xmux_t0 vreg vss sel_fast sel_slow a0_fast b1_fast a0_slow b1_slow t0 dline_mux
Xmux_t1 vreg vss sel_fast sel_slow b1_fast a2_fast b1_slow a2_slow t1 dline_mux
Xmux_t2 vreg vss sel_fast sel_slow a2_fast b3_fast a2_slow b3_slow t2 dline_mux
Xmux_t3 vreg vss sel_fast sel_slow b3_fast a4_fast b3_slow a4_slow t3 dline_mux
Xmux_t4 vreg vss sel_fast sel_slow a4_fast b5_fast a4_slow b5_slow t4 dline_mux
Xmux_t5 vreg vss sel_fast sel_slow b5_fast a6_fast b5_slow a6_slow t5 dline_mux
Xmux_t6 vreg vss sel_fast sel_slow a6_fast b7_fast a6_slow b7_slow t6 dline_mux
Xmux_t7 vreg vss sel_fast sel_slow b7_fast a8_fast b7_slow a8_slow t7 dline_mux
Xmux_t8 vreg vss sel_fast sel_slow a8_fast b9_fast a8_slow b9_slow t8 dline_mux

* DUMMY TAP LOADS
* Every rail node carries two tap gates.
Xdummy_a0_0 vreg vss a0_fast a0_slow dline_tap_dummy
Xdummy_b0_0 vreg vss b0_fast b0_slow dline_tap_dummy
Xdummy_b0_1 vreg vss b0_fast b0_slow dline_tap_dummy
Xdummy_a1_0 vreg vss a1_fast a1_slow dline_tap_dummy
Xdummy_a1_1 vreg vss a1_fast a1_slow dline_tap_dummy
Xdummy_b2_0 vreg vss b2_fast b2_slow dline_tap_dummy
Xdummy_b2_1 vreg vss b2_fast b2_slow dline_tap_dummy
Xdummy_a3_0 vreg vss a3_fast a3_slow dline_tap_dummy
Xdummy_a3_1 vreg vss a3_fast a3_slow dline_tap_dummy
Xdummy_b4_0 vreg vss b4_fast b4_slow dline_tap_dummy
Xdummy_b4_1 vreg vss b4_fast b4_slow dline_tap_dummy
Xdummy_a5_0 vreg vss a5_fast a5_slow dline_tap_dummy
Xdummy_a5_1 vreg vss a5_fast a5_slow dline_tap_dummy
Xdummy_b6_0 vreg vss b6_fast b6_slow dline_tap_dummy
Xdummy_b6_1 vreg vss b6_fast b6_slow dline_tap_dummy
Xdummy_a7_0 vreg vss a7_fast a7_slow dline_tap_dummy
Xdummy_a7_1 vreg vss a7_fast a7_slow dline_tap_dummy
Xdummy_b8_0 vreg vss b8_fast b8_slow dline_tap_dummy
Xdummy_b8_1 vreg vss b8_fast b8_slow dline_tap_dummy
Xdummy_a9_0 vreg vss a9_fast a9_slow dline_tap_dummy
Xdummy_a9_1 vreg vss a9_fast a9_slow dline_tap_dummy
Xdummy_b9_0 vreg vss b9_fast b9_slow dline_tap_dummy
Xdummy_a10_0 vreg vss a10_fast a10_slow dline_tap_dummy
Xdummy_a10_1 vreg vss a10_fast a10_slow dline_tap_dummy
Xdummy_b10_0 vreg vss b10_fast b10_slow dline_tap_dummy
Xdummy_b10_1 vreg vss b10_fast b10_slow dline_tap_dummy
.ends

.subckt dline_stage vreg vss in_a in_b out_a out_b pstarve nstarve

* STARVING DEVICES
* Each rail inverter has its own pair. With one pair shared by both rails, the first rail to switch loaded the
* virtual rail of the other, and the rails drifted apart along the line.
* Every rail device is given with the fingers it is drawn with, because the kit's model is binned by finger
* width: a 1.5 um N finger carries a third less current per um than one 6 um device.
XMPSA vreg_a pstarve vreg vreg sky130_fd_pr__pfet_01v8 w=25.6 l=0.15 nf=5 ad=4.966 as=5.149 pd=32.66 ps=34.21 $ wide for the unstarved rise at slow and cold corners, 3.4 times the P replica
XMNSA vss_a nstarve vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=5 ad=2.328 as=2.45 pd=16.34 ps=17.47 $ each finger as wide as the N replica
XMPSB vreg_b pstarve vreg vreg sky130_fd_pr__pfet_01v8 w=25.6 l=0.15 nf=5 ad=4.966 as=5.149 pd=32.66 ps=34.21 $ equal to rail a
XMNSB vss_b nstarve vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=5 ad=2.328 as=2.45 pd=16.34 ps=17.47 $ equal to rail a

* RAIL INVERTERS
XMPA out_a in_a vreg_a vreg sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=5 ad=1.455 as=1.455 pd=10.94 ps=10.94 $ sized against XMNA for equal rise and fall at tt
XMNA out_a in_a vss_a vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=5 ad=0.679 as=0.679 pd=6.14 ps=6.14 $ the unstarved fall sets the floor
XMPB out_b in_b vreg_b vreg sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=5 ad=1.455 as=1.455 pd=10.94 ps=10.94 $ equal to rail a
XMNB out_b in_b vss_b vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=5 ad=0.679 as=0.679 pd=6.14 ps=6.14 $ equal to rail a

* CROSS COUPLING
XMPSX cross_vreg pstarve vreg vreg sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ a twentieth of XMPSA
XMNSX cross_vss nstarve vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a fourteenth of XMNSA
XMPXA out_a out_b cross_vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the rails into step
XMNXA out_a out_b cross_vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the rails into step
XMPXB out_b out_a cross_vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to rail a
XMNXB out_b out_a cross_vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to rail a
.ends

.subckt dline_control vreg vss vctrl nbias enable disable pstarve nstarve ctl_w=3.9 min_w=1.8 min_l=2 copy_w=13

* CONTROL CURRENT
* A square-law device on vctrl plus a fixed share from a long device with its gate on vreg. The fixed share
* keeps the current at V_lo well above zero, which holds the K_DL ratio to 3, and its length sets how far each
* line tunes. Both are long-channel devices of one type, so the ratio of the currents at V_hi and V_lo holds from
* -40 to 125 C, where a share from nbias left the line tuning 1.30x at ss and the K_DL ratio at 4.0 at ff.
XMCTL pstarve vctrl sink vss sky130_fd_pr__nfet_01v8 w={ctl_w} l=2 ad={ctl_w*0.29} as={ctl_w*0.29} pd={2*ctl_w+0.58} ps={2*ctl_w+0.58} $ long channel keeps the square law
XMMIN pstarve vreg sink vss sky130_fd_pr__nfet_01v8 w={min_w} l={min_l} ad={min_w*0.29} as={min_w*0.29} pd={2*min_w+0.58} ps={2*min_w+0.58} $ long channel, like XMCTL
XMEN sink enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide switch, a few mV drop

* P REPLICA
* The control current flows straight into the P replica, so pstarve has a single pole. The replica is 0.3 of one
* starving device, which multiplies the control current into the starving current that the drawn line needs.
XMPSW p_source disable vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide switch, a few mV drop
XMPD pstarve pstarve p_source vreg sky130_fd_pr__pfet_01v8 w=7.6 l=0.15 nf=2 ad=1.102 as=2.204 pd=8.18 ps=16.36 $ same type and length as the starving PMOS
XMPOFF pstarve disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the starving PMOS fully on when idle

* N BRANCH
* The N replica has its own control devices instead of a copy of pstarve, so nstarve does not wait for the pole
* of pstarve. The branch carries a third of the P branch current.
XMCTLN sum_n vctrl sink_n vss sky130_fd_pr__nfet_01v8 w={ctl_w/3} l=2 ad={ctl_w/3*0.29} as={ctl_w/3*0.29} pd={2*ctl_w/3+0.58} ps={2*ctl_w/3+0.58} $ a third of XMCTL
XMMINN sum_n vreg sink_n vss sky130_fd_pr__nfet_01v8 w={min_w/3} l={min_l} ad={min_w/3*0.29} as={min_w/3*0.29} pd={2*min_w/3+0.58} ps={2*min_w/3+0.58} $ a third of XMMIN
XMENN sink_n enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide switch, a few mV drop
XMSSW s_source disable vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide switch, a few mV drop
XMSUM sum_n sum_n s_source vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low-threshold diode keeps sum_n high enough that XMCTLN stays saturated at -40 C
XMSOFF sum_n enable vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the diode off when idle
XMCSW c_source disable vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide switch, a few mV drop
XMCOPY nstarve sum_n c_source vreg sky130_fd_pr__pfet_01v8_lvt w={copy_w} l=0.35 nf=4 ad={copy_w*0.145} as={copy_w*0.2175} pd={copy_w+1.16} ps={1.5*copy_w+1.74} $ mirror ratio sets the N current against the P current
XMNSW n_source enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide switch, a few mV drop
XMND nstarve nstarve n_source vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one starving finger, so both sit in the same model bin
XMNOFF nstarve enable vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the starving NMOS fully on when idle
.ends

.subckt dline_entry vreg vss ref refb enable disable out_a out_b

* INPUT PASS GATES
* The reference swings to vdd, so the PMOS junctions sit up to 0.39 V forward against their vreg well at the top
* of each pulse. The current is small at this width, but it should be checked when the well is drawn.
XMNGA gate_a enable ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the reference with little delay
XMPGA gate_a disable ref vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the reference with little delay
XMNGB gate_b enable refb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to rail a
XMPGB gate_b disable refb vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to rail a

* IDLE HOLD
* The idle line holds rail a high and rail b low, which agrees with the cross coupling.
XMHA gate_a disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds rail a high when idle
XMHB gate_b enable vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds rail b low when idle

* ENTRY INVERTERS
XMPA out_a gate_a vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wider than the stage inverter, trimmed for the duty at stage 0
XMNA out_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ trimmed for the duty at stage 0
XMPB out_b gate_b vreg vreg sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ equal to rail a
XMNB out_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal to rail a
.ends

.subckt dline_mux vreg vss sel_fast sel_slow fast_early fast_late slow_early slow_late out

* INTERPOLATING LINE GATES
* Two gates share one output, so its edge falls midway between the edges of the two rail nodes. Gates instead
* of pass gates also keep the tap and buffer load off the line. The rail NMOS is twice minimum width because the
* kit's minimum NMOS has a 55 mV threshold spread, and the select NMOS is long so that the stronger stack does not
* move the output edge away from the midpoint of the two rail edges.
XMPfe1 fast_b fast_early vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the rail node
XMPfe2 fast_b sel_fast vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum load on the rail node
XMNfe1 fast_b fast_early stack_fe vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the threshold spread of a minimum NMOS
XMNfe2 stack_fe sel_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel holds the stack to the midpoint
XMPfl1 fast_b fast_late vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the early gate
XMPfl2 fast_b sel_fast vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the early gate
XMNfl1 fast_b fast_late stack_fl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the early gate
XMNfl2 stack_fl sel_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the early gate
XMPse1 slow_b slow_early vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gates
XMPse2 slow_b sel_slow vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gates
XMNse1 slow_b slow_early stack_se vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the fast gates
XMNse2 stack_se sel_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gates
XMPsl1 slow_b slow_late vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gates
XMPsl2 slow_b sel_slow vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gates
XMNsl1 slow_b slow_late stack_sl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to the fast gates
XMNsl2 stack_sl sel_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gates

* OUTPUT GATE
XMPo1 out fast_b vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ wide, so its threshold spread moves the tap edge little
XMPo2 out slow_b vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ equal to XMPo1
XMNo1 out fast_b stack_o vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the two buffer inputs
XMNo2 stack_o slow_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the two buffer inputs
.ends

.subckt dline_tap_dummy vreg vss fast slow

* GATE LOADS
* The gates of one multiplexer input on each line. Their drains stay on the rails, so the dummy draws nothing.
XMPF vreg fast vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to a multiplexer gate input
XMNF vss fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to a multiplexer rail NMOS
XMPS vreg slow vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to a multiplexer gate input
XMNS vss slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to a multiplexer rail NMOS
.ends
