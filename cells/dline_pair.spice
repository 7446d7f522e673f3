.subckt dline_pair vreg vss ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8

* SELECT COMPLEMENT
* A 1.8 V select on these 1.5 V PMOS gates is simply off, so the complement is made on vreg.
XMPSEL sel_slow sel_fast vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum drive, static net
XMNSEL sel_slow sel_fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum drive, static net

* FAST LINE CONTROL
Xfast_control vreg vss vctrl nbias sel_fast sel_slow pstarve_fast nstarve_fast dline_control copy=4

* FAST LINE ENTRY
Xfast_entry vreg vss ref refb sel_fast sel_slow entry_a_fast entry_b_fast dline_entry

* FAST LINE STAGES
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

* SLOW LINE CONTROL
Xslow_control vreg vss vctrl nbias sel_slow sel_fast pstarve_slow nstarve_slow dline_control copy=2

* SLOW LINE ENTRY
Xslow_entry vreg vss ref refb sel_slow sel_fast entry_a_slow entry_b_slow dline_entry

* SLOW LINE STAGES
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

* TAP MULTIPLEXERS
Xmux_t0 vreg vss sel_fast sel_slow a0_fast a0_slow t0 dline_mux
Xmux_t1 vreg vss sel_fast sel_slow b1_fast b1_slow t1 dline_mux
Xmux_t2 vreg vss sel_fast sel_slow a2_fast a2_slow t2 dline_mux
Xmux_t3 vreg vss sel_fast sel_slow b3_fast b3_slow t3 dline_mux
Xmux_t4 vreg vss sel_fast sel_slow a4_fast a4_slow t4 dline_mux
Xmux_t5 vreg vss sel_fast sel_slow b5_fast b5_slow t5 dline_mux
Xmux_t6 vreg vss sel_fast sel_slow a6_fast a6_slow t6 dline_mux
Xmux_t7 vreg vss sel_fast sel_slow b7_fast b7_slow t7 dline_mux
Xmux_t8 vreg vss sel_fast sel_slow a8_fast a8_slow t8 dline_mux

* DUMMY MULTIPLEXERS
Xmux_b0 vreg vss sel_fast sel_slow b0_fast b0_slow dummy_b0 dline_mux
Xtap_load_b0 vreg vss dummy_b0 dline_tap_load
Xmux_a1 vreg vss sel_fast sel_slow a1_fast a1_slow dummy_a1 dline_mux
Xtap_load_a1 vreg vss dummy_a1 dline_tap_load
Xmux_b2 vreg vss sel_fast sel_slow b2_fast b2_slow dummy_b2 dline_mux
Xtap_load_b2 vreg vss dummy_b2 dline_tap_load
Xmux_a3 vreg vss sel_fast sel_slow a3_fast a3_slow dummy_a3 dline_mux
Xtap_load_a3 vreg vss dummy_a3 dline_tap_load
Xmux_b4 vreg vss sel_fast sel_slow b4_fast b4_slow dummy_b4 dline_mux
Xtap_load_b4 vreg vss dummy_b4 dline_tap_load
Xmux_a5 vreg vss sel_fast sel_slow a5_fast a5_slow dummy_a5 dline_mux
Xtap_load_a5 vreg vss dummy_a5 dline_tap_load
Xmux_b6 vreg vss sel_fast sel_slow b6_fast b6_slow dummy_b6 dline_mux
Xtap_load_b6 vreg vss dummy_b6 dline_tap_load
Xmux_a7 vreg vss sel_fast sel_slow a7_fast a7_slow dummy_a7 dline_mux
Xtap_load_a7 vreg vss dummy_a7 dline_tap_load
Xmux_b8 vreg vss sel_fast sel_slow b8_fast b8_slow dummy_b8 dline_mux
Xtap_load_b8 vreg vss dummy_b8 dline_tap_load
Xmux_a9 vreg vss sel_fast sel_slow a9_fast a9_slow dummy_a9 dline_mux
Xtap_load_a9 vreg vss dummy_a9 dline_tap_load
Xmux_b9 vreg vss sel_fast sel_slow b9_fast b9_slow dummy_b9 dline_mux
Xtap_load_b9 vreg vss dummy_b9 dline_tap_load

cw_t0 t0 vss 2.0f $ wire estimate
cw_t1 t1 vss 2.0f $ wire estimate
cw_t2 t2 vss 2.0f $ wire estimate
cw_t3 t3 vss 2.0f $ wire estimate
cw_t4 t4 vss 2.0f $ wire estimate
cw_t5 t5 vss 2.0f $ wire estimate
cw_t6 t6 vss 2.0f $ wire estimate
cw_t7 t7 vss 2.0f $ wire estimate
cw_t8 t8 vss 2.0f $ wire estimate
cw_dummy_b0 dummy_b0 vss 2.0f $ wire estimate
cw_dummy_a1 dummy_a1 vss 2.0f $ wire estimate
cw_dummy_b2 dummy_b2 vss 2.0f $ wire estimate
cw_dummy_a3 dummy_a3 vss 2.0f $ wire estimate
cw_dummy_b4 dummy_b4 vss 2.0f $ wire estimate
cw_dummy_a5 dummy_a5 vss 2.0f $ wire estimate
cw_dummy_b6 dummy_b6 vss 2.0f $ wire estimate
cw_dummy_a7 dummy_a7 vss 2.0f $ wire estimate
cw_dummy_b8 dummy_b8 vss 2.0f $ wire estimate
cw_dummy_a9 dummy_a9 vss 2.0f $ wire estimate
cw_dummy_b9 dummy_b9 vss 2.0f $ wire estimate
cw_a0_fast a0_fast vss 2f $ wire estimate
cw_b0_fast b0_fast vss 2f $ wire estimate
cw_a1_fast a1_fast vss 2f $ wire estimate
cw_b1_fast b1_fast vss 2f $ wire estimate
cw_a2_fast a2_fast vss 2f $ wire estimate
cw_b2_fast b2_fast vss 2f $ wire estimate
cw_a3_fast a3_fast vss 2f $ wire estimate
cw_b3_fast b3_fast vss 2f $ wire estimate
cw_a4_fast a4_fast vss 2f $ wire estimate
cw_b4_fast b4_fast vss 2f $ wire estimate
cw_a5_fast a5_fast vss 2f $ wire estimate
cw_b5_fast b5_fast vss 2f $ wire estimate
cw_a6_fast a6_fast vss 2f $ wire estimate
cw_b6_fast b6_fast vss 2f $ wire estimate
cw_a7_fast a7_fast vss 2f $ wire estimate
cw_b7_fast b7_fast vss 2f $ wire estimate
cw_a8_fast a8_fast vss 2f $ wire estimate
cw_b8_fast b8_fast vss 2f $ wire estimate
cw_a9_fast a9_fast vss 2f $ wire estimate
cw_b9_fast b9_fast vss 2f $ wire estimate
cw_pstarve_fast pstarve_fast vss 10f $ wire estimate
cw_nstarve_fast nstarve_fast vss 10f $ wire estimate
cw_a0_slow a0_slow vss 2f $ wire estimate
cw_b0_slow b0_slow vss 2f $ wire estimate
cw_a1_slow a1_slow vss 2f $ wire estimate
cw_b1_slow b1_slow vss 2f $ wire estimate
cw_a2_slow a2_slow vss 2f $ wire estimate
cw_b2_slow b2_slow vss 2f $ wire estimate
cw_a3_slow a3_slow vss 2f $ wire estimate
cw_b3_slow b3_slow vss 2f $ wire estimate
cw_a4_slow a4_slow vss 2f $ wire estimate
cw_b4_slow b4_slow vss 2f $ wire estimate
cw_a5_slow a5_slow vss 2f $ wire estimate
cw_b5_slow b5_slow vss 2f $ wire estimate
cw_a6_slow a6_slow vss 2f $ wire estimate
cw_b6_slow b6_slow vss 2f $ wire estimate
cw_a7_slow a7_slow vss 2f $ wire estimate
cw_b7_slow b7_slow vss 2f $ wire estimate
cw_a8_slow a8_slow vss 2f $ wire estimate
cw_b8_slow b8_slow vss 2f $ wire estimate
cw_a9_slow a9_slow vss 2f $ wire estimate
cw_b9_slow b9_slow vss 2f $ wire estimate
cw_pstarve_slow pstarve_slow vss 10f $ wire estimate
cw_nstarve_slow nstarve_slow vss 10f $ wire estimate
.ends

.subckt dline_stage vreg vss in_a in_b out_a out_b pstarve nstarve

* STARVING PAIR
* Both rails share the pair because one rail rises while the other falls.
XMPS virtual_vreg pstarve vreg vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same ratio to its replica as XMNS
XMNS virtual_vss nstarve vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the line current from the N replica

* RAIL INVERTERS
XMPA out_a in_a virtual_vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ low threshold centres the trip point on 1.5 V
XMNA out_a in_a virtual_vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ wide, so the starving pair sets the delay
XMPB out_b in_b virtual_vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to rail a
XMNB out_b in_b virtual_vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal to rail a

* CROSS COUPLING
* The coupling has its own starving pair. On the main pair it took the starved current first and
* latched the line at low vctrl.
XMPSX cross_vreg pstarve vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixteenth of XMPS
XMNSX cross_vss nstarve vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixteenth of XMNS
XMPXA out_a out_b cross_vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak, pulls the rails into step
XMNXA out_a out_b cross_vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, pulls the rails into step
XMPXB out_b out_a cross_vreg vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal to rail a
XMNXB out_b out_a cross_vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to rail a

cw_virtual_vreg virtual_vreg vss 1f $ wire estimate
cw_virtual_vss virtual_vss vss 1f $ wire estimate
cw_cross_vreg cross_vreg vss 1f $ wire estimate
cw_cross_vss cross_vss vss 1f $ wire estimate
.ends

.subckt dline_control vreg vss vctrl nbias enable disable pstarve nstarve copy=4
* The copy width sets the line current for a given sum current. The slow line runs on half the
* fast line current, so both lines share one current law and one unstarved floor.

* CONTROL CURRENT
XMCTL sum vctrl vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ long channel keeps the square law
XMMIN1 sum nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit of minimum current
XMMIN2 sum nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit of minimum current

* SUM DIODE
* A wide low-threshold diode keeps the sum node high, so the control device stays out of triode.
XMSW1 sum_source disable vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide switch, a few mV drop
XMSUM sum sum sum_source vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low gate drive for headroom
XMSW2 copy_source disable vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to XMSW1
XMCOPY nstarve sum copy_source vreg sky130_fd_pr__pfet_01v8_lvt w={copy} l=0.5 ad={copy*0.29} as={copy*0.29} pd={2*copy+0.58} ps={2*copy+0.58} $ sets the replica current, smaller on the slow line

* N STARVING REPLICA
XMND nstarve nstarve n_source vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.25 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ same length as the starving NMOS
XMNSW n_source enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide switch, a few mV drop
XMNOFF nstarve enable vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ turns the starving NMOS fully on when idle

* P STARVING REPLICA
XMNM pstarve nstarve n_mirror_source vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.25 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ equal to XMND
XMNSW2 n_mirror_source enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to XMNSW
XMPSW p_source disable vreg vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide switch, a few mV drop
XMPD pstarve pstarve p_source vreg sky130_fd_pr__pfet_01v8_lvt w=2.2 l=0.35 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ same type and length as the starving PMOS
XMPOFF pstarve disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ turns the starving PMOS fully on when idle

cw_sum sum vss 2f $ wire estimate
cw_sum_source sum_source vss 1f $ wire estimate
cw_copy_source copy_source vss 1f $ wire estimate
cw_p_source p_source vss 1f $ wire estimate
cw_n_source n_source vss 1f $ wire estimate
cw_n_mirror_source n_mirror_source vss 1f $ wire estimate
.ends

.subckt dline_entry vreg vss ref refb enable disable out_a out_b

* Both rails enter through equal pass gates and equal inverters, so they leave aligned. The idle line
* holds rail a high and rail b low, which agrees with the cross coupling.
* INPUT PASS GATES
* The reference swings to vdd, so the PMOS junctions sit up to 0.39 V forward against their vreg well at the top
* of each pulse. The current is small at this width, but it should be checked when the well is drawn.
XMNGA gate_a enable ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the reference with little delay
XMPGA gate_a disable ref vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the reference with little delay
XMNGB gate_b enable refb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to rail a
XMPGB gate_b disable refb vreg sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to rail a

* IDLE HOLD
XMHA gate_a disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds rail a high when idle
XMHB gate_b enable vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds rail b low when idle

* ENTRY INVERTERS
XMPA out_a gate_a vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to the stage inverter
XMNA out_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal to the stage inverter
XMPB out_b gate_b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to rail a
XMNB out_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal to rail a

cw_gate_a gate_a vss 2f $ wire estimate
cw_gate_b gate_b vss 2f $ wire estimate
cw_out_a out_a vss 2f $ wire estimate
cw_out_b out_b vss 2f $ wire estimate
.ends

.subckt dline_mux vreg vss sel_fast sel_slow fast slow out

* FAST PASS GATE
XMNF out sel_fast fast vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, least load on the rail node
XMPF out sel_slow fast vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, least load on the rail node

* SLOW PASS GATE
XMNS out sel_slow slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gate
XMPS out sel_fast slow vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the fast gate
.ends

.subckt dline_tap_load vreg vss in
* Stands in for the gates of one clock and one observer buffer input.
XMP vreg in vreg vreg sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two buffer input PMOS
XMN vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two buffer input NMOS
.ends
