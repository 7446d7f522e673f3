.subckt vcmp vdd vss vref nbias vctrl vmid cmp_hi cmp_lo

* LADDER AMPLIFIER
* Two-stage follower: vref sees only a gate, and the pass device feeds the ladder.
XMltail ltail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit: 2.6 uA
XMlfb lfold top ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and long: offset
XMlin lgate vref ltail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMlfb
XMlload lfold lfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
XMlout lgate lfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMlload
XMlpass top lgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.7 uA ladder current
XClmiller lmiller lgate sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF: pole splitting
XRlzero top lmiller vss sky130_fd_pr__res_xhigh_po_0p35 l=6 $ about 1/gm of XMlpass: zero to the left half plane
cw_lgate lgate vss 2f $ wire estimate
cw_lfold lfold vss 2f $ wire estimate

* THRESHOLD LADDER
* Identical 24 kohm units keep the end resistance and voltage coefficient out of the ratios (19/5/6/1 of 31).
XRl1 vss r1 vss sky130_fd_pr__res_xhigh_po_0p35 l=4 $ unit of 31
XRl2 r1 r2 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl3 r2 r3 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl4 r3 r4 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl5 r4 r5 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl6 r5 r6 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl7 r6 r7 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl8 r7 r8 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl9 r8 r9 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl10 r9 r10 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl11 r10 r11 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl12 r11 r12 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl13 r12 r13 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl14 r13 r14 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl15 r14 r15 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl16 r15 r16 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl17 r16 r17 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl18 r17 r18 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl19 r18 vlo vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl20 vlo r20 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl21 r20 r21 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl22 r21 r22 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl23 r22 r23 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl24 r23 mid vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl25 mid r25 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl26 r25 r26 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl27 r26 r27 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl28 r27 r28 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl29 r28 r29 vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl30 r29 vhi vss sky130_fd_pr__res_xhigh_po_0p35 l=4
XRl31 vhi top vss sky130_fd_pr__res_xhigh_po_0p35 l=4
cw_top top vss 3f $ wire estimate
cw_vhi vhi vss 3f $ wire estimate
cw_mid mid vss 3f $ wire estimate
cw_vlo vlo vss 3f $ wire estimate

* HIGH COMPARATOR
* Cross-coupled loads 1.58x the diodes give about 20 mV of hysteresis at 27 C, which rides out the pump ripple.
XMhitail hitail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit: 2.6 uA
XMhiinp hix vhi hitail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhiinm hiy vctrl hitail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 fF on vctrl
XMhidx hix hix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhidy hiy hiy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhicx hix hiy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.16 l=1 ad=0.916 as=0.916 pd=6.9 ps=6.9 $ 1.58x diode: hysteresis
XMhicy hiy hix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.16 l=1 ad=0.916 as=0.916 pd=6.9 ps=6.9 $ 1.58x diode: hysteresis
XMhisx himir hix vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhisy hidec hiy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMhimir himir himir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhimout hidec himir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhiip1 hidecb hidec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMhiin1 hidecb hidec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMhiip2 cmp_hi hidecb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMhiin2 cmp_hi hidecb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
cw_hitail hitail vss 1f $ wire estimate
cw_hix hix vss 1f $ wire estimate
cw_hiy hiy vss 1f $ wire estimate
cw_himir himir vss 1f $ wire estimate
cw_hidec hidec vss 1f $ wire estimate
cw_hidecb hidecb vss 1f $ wire estimate

* LOW COMPARATOR
XMlotail lotail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit: 2.6 uA
XMloinp lox vctrl lotail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10 fF on vctrl
XMloinm loy vlo lotail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlodx lox lox vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlody loy loy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlocx lox loy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.16 l=1 ad=0.916 as=0.916 pd=6.9 ps=6.9 $ 1.58x diode: hysteresis
XMlocy loy lox vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.16 l=1 ad=0.916 as=0.916 pd=6.9 ps=6.9 $ 1.58x diode: hysteresis
XMlosx lomir lox vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlosy lodec loy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlomir lomir lomir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlomout lodec lomir vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMloip1 lodecb lodec vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMloin1 lodecb lodec vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
XMloip2 cmp_lo lodecb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
XMloin2 cmp_lo lodecb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
cw_lotail lotail vss 1f $ wire estimate
cw_lox lox vss 1f $ wire estimate
cw_loy loy vss 1f $ wire estimate
cw_lomir lomir vss 1f $ wire estimate
cw_lodec lodec vss 1f $ wire estimate
cw_lodecb lodecb vss 1f $ wire estimate

cw_vctrl vctrl vss 2f $ wire estimate

* VMID AMPLIFIER
* The amplifier servoes a replica of the output stage, so the loop never sees the loop capacitor.
* It steers the replica current through the pgen diode, which keeps the push gate the only slow node.
XMvtail vtail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units: offset under 6 mV at ff, 125 C, 1.71 V
XMvin vfold replica vtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide and long: offset
XMvfb pgen mid vtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMvin
XMvload vfold vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load
XMvout pgen vfold vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMvload

* REPLICA BIAS
XMpgen pgen nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit: 2.6 uA
XMpdiode pgen pgen vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ local pbias diode
XMrsource pushgate pgen vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: low saturation voltage under the push gate
XMrpush pushgate pushgate replica vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt and wide: headroom at 1.71 V
XMrpull pullgate pullgate replica replica sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ body at source: no body effect
XMrsink pullgate nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit: 2.6 uA
* Large hold capacitors keep the gate charge of the output pair from shifting the replica bias.
XMcpush vss pushgate vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.9 pF hold
XMcpull vdd pullgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.9 pF hold
cw_pushgate pushgate vss 3f $ wire estimate
cw_pullgate pullgate vss 3f $ wire estimate
cw_replica replica vss 2f $ wire estimate
cw_vfold vfold vss 2f $ wire estimate
cw_vtail vtail vss 1f $ wire estimate
cw_pgen pgen vss 1f $ wire estimate

* CLASS-AB OUTPUT
XMopush vdd pushgate vmid vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2x replica: 5 uA quiescent
XMopull vss pullgate vmid vmid sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2x replica, l=1: drain voltage differs from the replica
cw_vmid vmid vss 5f $ wire estimate, runs to the pump
.ends
