.subckt cpump vdd vss nbias up upb dn dnb code0 code1 code2 rst vmid vctrl

* REFERENCE BRANCH
XMNREF0 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit: 40 uA reference
XMNREF1 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNREF2 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNREF3 nref nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNREFCAS pgate ncascode nref vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the sink cascode
XMPREFCAS pgate pcascode pref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the source cascode
XMPREF pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ source unit: low Vdsat for the window top

* CASCODE BIASES
XMNPCAS pcascode nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror: 10 uA
XMPCASDIODE pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1: source drop near 0.3 V
XMPNCAS ncascode pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ quarter unit: 10 uA
XMNCASDIODE ncascode ncascode vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ W/L 0.3: sink drop near 0.35 V

* RESET INVERTER
XMPRSTB rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNRSTB rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static

* BASE BRANCH
* A branch is switched off by pulling its cascode gates to the rail, so no select device sits in the current path.
XMNSEL_base ngate_base rstb ncascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPSEL_base ngate_base rst ncascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNOFF_base ngate_base rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNPSEL_base pgate_base rstb pcascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPPSEL_base pgate_base rst pcascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPOFF_base pgate_base rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select

* CODE0 BRANCH
XMPNAND_bit0_A off_bit0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMPNAND_bit0_B off_bit0 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNNAND_bit0_A off_bit0 code0 nand_bit0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNNAND_bit0_B nand_bit0 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMPINV_bit0 on_bit0 off_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNINV_bit0 on_bit0 off_bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static
XMNSEL_bit0 ngate_bit0 on_bit0 ncascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPSEL_bit0 ngate_bit0 off_bit0 ncascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNOFF_bit0 ngate_bit0 off_bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNPSEL_bit0 pgate_bit0 on_bit0 pcascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPPSEL_bit0 pgate_bit0 off_bit0 pcascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPOFF_bit0 pgate_bit0 on_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select

* CODE1 BRANCH
XMPNAND_bit1_A off_bit1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMPNAND_bit1_B off_bit1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNNAND_bit1_A off_bit1 code1 nand_bit1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNNAND_bit1_B nand_bit1 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMPINV_bit1 on_bit1 off_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNINV_bit1 on_bit1 off_bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static
XMNSEL_bit1 ngate_bit1 on_bit1 ncascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPSEL_bit1 ngate_bit1 off_bit1 ncascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNOFF_bit1 ngate_bit1 off_bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNPSEL_bit1 pgate_bit1 on_bit1 pcascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPPSEL_bit1 pgate_bit1 off_bit1 pcascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPOFF_bit1 pgate_bit1 on_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select

* CODE2 BRANCH
XMPNAND_bit2_A off_bit2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMPNAND_bit2_B off_bit2 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNNAND_bit2_A off_bit2 code2 nand_bit2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNNAND_bit2_B nand_bit2 rstb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMPINV_bit2 on_bit2 off_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNINV_bit2 on_bit2 off_bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static
XMNSEL_bit2 ngate_bit2 on_bit2 ncascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPSEL_bit2 ngate_bit2 off_bit2 ncascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNOFF_bit2 ngate_bit2 off_bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNPSEL_bit2 pgate_bit2 on_bit2 pcascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPPSEL_bit2 pgate_bit2 off_bit2 pcascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPOFF_bit2 pgate_bit2 on_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select

* DN SINKS
XMNSRC_base0_0 nsink_base nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_base0_1 nsink_base nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_base0_2 nsink_base nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_base0_3 nsink_base nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_base0 dn_common ngate_base nsink_base vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit00_0 nsink_bit0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit00_1 nsink_bit0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit00_2 nsink_bit0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit00_3 nsink_bit0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit00 dn_common ngate_bit0 nsink_bit0 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit10_0 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit10_1 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit10_2 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit10_3 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit10 dn_common ngate_bit1 nsink_bit1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit11_0 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit11_1 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit11_2 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit11_3 nsink_bit1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit11 dn_common ngate_bit1 nsink_bit1 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit20_0 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit20_1 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit20_2 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit20_3 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit20 dn_common ngate_bit2 nsink_bit2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit21_0 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit21_1 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit21_2 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit21_3 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit21 dn_common ngate_bit2 nsink_bit2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit22_0 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit22_1 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit22_2 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit22_3 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit22 dn_common ngate_bit2 nsink_bit2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom
XMNSRC_bit23_0 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit23_1 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit23_2 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNSRC_bit23_3 nsink_bit2 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit mirror
XMNCAS_bit23 dn_common ngate_bit2 nsink_bit2 vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one a unit, wide for headroom

* UP SOURCES
XMPSRC_base0 psource_base pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_base0 up_common pgate_base psource_base vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit00 psource_bit0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit00 up_common pgate_bit0 psource_bit0 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit10 psource_bit1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit10 up_common pgate_bit1 psource_bit1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit11 psource_bit1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit11 up_common pgate_bit1 psource_bit1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit20 psource_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit20 up_common pgate_bit2 psource_bit2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit21 psource_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit21 up_common pgate_bit2 psource_bit2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit22 psource_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit22 up_common pgate_bit2 psource_bit2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom
XMPSRC_bit23 psource_bit2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ one a unit
XMPCAS_bit23 up_common pgate_bit2 psource_bit2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one a unit, wide for headroom

* STEERING SWITCHES
XMPUP vctrl upb up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: full overdrive at the window top
XMPUPDUMP dump up up_common vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal to the vctrl side
XMNDN vctrl dn dn_common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt: full overdrive at the window top
XMNDNDUMP dump dnb dn_common vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal to the vctrl side

* SWITCH LOAD DUMMIES
* The dummy channels sit at the dump voltage, like the switches, so all four drives see the same gate charge and delay.
XMNDUMUP dump up dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal gate load on all four drives
XMNDUMUPB dump upb dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equal gate load on all four drives
XMPDUMDN dump dn dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal gate load on all four drives
XMPDUMDNB dump dnb dump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equal gate load on all four drives

* DUMP FOLLOWER
* The follower only carries the UP and DN mismatch in lock. Long forced pulses pull the dump node to a rail, which is harmless while vctrl is not being held.
XMNTAIL0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units: 20 uA tail
XMNTAIL1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units: 20 uA tail
XMNINP mirror vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, wide: input range down to 0.6 V
XMNINN dump dump tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt, wide: input range down to 0.6 V
XMPLOAD mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt: headroom for inputs up to 1.5 V
XMPOUT dump mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt: headroom for inputs up to 1.5 V
XCDUMP dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: holds the dump node between pulses

* LOOP CAPACITOR AND RESET
XCLOOP vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1.0 pF loop capacitor
XMNRESET vctrl rst vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5: low leakage hot
XMPRESET vctrl rstb vmid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, L=0.5: low leakage hot

cw_vctrl vctrl vss 5f $ wire estimate
cw_dump dump vss 5f $ wire estimate
cw_up_common up_common vss 10f $ wire estimate
cw_dn_common dn_common vss 10f $ wire estimate
.ends
