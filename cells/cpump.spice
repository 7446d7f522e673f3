.subckt cpump vdd vss nbias up upb dn dnb code0 code1 code2 rst vmid vctrl
.param unit=1 $ I_unit in 10 uA bias units, sets every current-carrying size
.param cloop_side=11 $ MIM side in um, sets C_loop: 0.25 pF at 11 um

* REFERENCE BRANCH
XMNREF nref nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ copy of a DN sink unit
XMNREFCAS pgate ncascode nref vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ copy of a DN cascode unit
XMPREFCAS pgate pcascode pref vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ copy of an UP cascode unit
XMPREF pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ copy of an UP source unit

* CASCODE BIASES
* The ncascode diode is fed from the pcascode branch. Fed from pgate it would have a stable state with no current.
XMNPCAS pcascode nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit: 10 uA
XMPCASDIODE pcascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets about 0.2 V across the UP sources
XMPNCAS ncascode pcascode vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ copy of the pcascode diode: 10 uA
XMNCASDIODE ncascode ncascode vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=2 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ sets 0.25 to 0.33 V across the DN sinks

* RESET INVERTER
XMPRSTB rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum: static
XMNRSTB rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static

* BASE GROUP SELECT
* The base group follows rst alone. A group is switched off at its cascode gates and its drivers, so no select device sits in the current path.
XMNSEL_base ngate_base rstb ncascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPSEL_base ngate_base rst ncascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNOFF_base ngate_base rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMNPSEL_base pgate_base rstb pcascode vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPPSEL_base pgate_base rst pcascode vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select
XMPOFF_base pgate_base rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum: static select

* BASE GROUP CURRENT UNITS
XMNSRC_base_0 nsink_base_0 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_base_0 dn_common_base ngate_base nsink_base_0 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_base_0 psource_base_0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_base_0 up_common_base pgate_base psource_base_0 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss

* BASE GROUP DRIVERS
* Each steering pair is switched make-before-break. PMOS gates fall fast and rise slowly (inverter, then NAND with the
* enable), NMOS gates rise fast and fall slowly (inverter, then NOR with the disable), so a pair is never both off
* at the PFD's mid-rail crossing. Both edges of a pulse then hand over on the same slow edge type, and the PFD
* outputs see equal first stages.
XMP1_gup_base gup_base_in upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gup_base gup_base_in upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gup_base gup_base gup_base_in gup_base_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMN2B_gup_base gup_base_stack rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMP2A_gup_base gup_base gup_base_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow rise turns the switch off
XMP2B_gup_base gup_base rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate high when disabled
XMP1_gupd_base gupd_base_in up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gupd_base gupd_base_in up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gupd_base gupd_base gupd_base_in gupd_base_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMN2B_gupd_base gupd_base_stack rstb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMP2A_gupd_base gupd_base gupd_base_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow rise turns the switch off
XMP2B_gupd_base gupd_base rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate high when disabled
XMP1_gdn_base gdn_base_in dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdn_base gdn_base_in dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdn_base gdn_base_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMP2B_gdn_base gdn_base gdn_base_in gdn_base_stack vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMN2A_gdn_base gdn_base gdn_base_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow fall turns the switch off
XMN2B_gdn_base gdn_base rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate low when disabled
XMP1_gdnd_base gdnd_base_in dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdnd_base gdnd_base_in dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdnd_base gdnd_base_stack rst vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMP2B_gdnd_base gdnd_base gdnd_base_in gdnd_base_stack vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMN2A_gdnd_base gdnd_base gdnd_base_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow fall turns the switch off
XMN2B_gdnd_base gdnd_base rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate low when disabled

* BASE GROUP SWITCHES
* The dump branches keep the sources on while they are steered away from vctrl. The split branches hang on the
* dump gates, so UPSPLIT conducts while DN is on and DNSPLIT while UP is on, and a third of each current goes to
* the dump only while both are on.
XMPUP_base vctrl gup_base up_common_base vdd sky130_fd_pr__pfet_01v8_lvt w={1.1*unit} l=0.35 ad={0.319*unit} as={0.319*unit} pd={2.2*unit+0.58} ps={2.2*unit+0.58} $ lvt: 0.1 V drop at the window top at ss
XMPUPDUMP_base dump gupd_base up_common_base vdd sky130_fd_pr__pfet_01v8_lvt w={1.1*unit} l=0.35 ad={0.319*unit} as={0.319*unit} pd={2.2*unit+0.58} ps={2.2*unit+0.58} $ equal to the vctrl side
XMPUPSPLIT_base dump gdnd_base up_common_base vdd sky130_fd_pr__pfet_01v8_lvt w={0.55*unit} l=0.35 ad={0.1595*unit} as={0.1595*unit} pd={1.1*unit+0.58} ps={1.1*unit+0.58} $ half of MPUP: splits a third
XMNDN_base vctrl gdn_base dn_common_base vss sky130_fd_pr__nfet_01v8_lvt w={0.84*unit} l=0.15 ad={0.2436*unit} as={0.2436*unit} pd={1.68*unit+0.58} ps={1.68*unit+0.58} $ lvt: headroom at the kick depth
XMNDNDUMP_base dump gdnd_base dn_common_base vss sky130_fd_pr__nfet_01v8_lvt w={0.84*unit} l=0.15 ad={0.2436*unit} as={0.2436*unit} pd={1.68*unit+0.58} ps={1.68*unit+0.58} $ equal to the vctrl side
XMNDNSPLIT_base dump gupd_base dn_common_base vss sky130_fd_pr__nfet_01v8_lvt w={0.42*unit} l=0.15 ad={0.1218*unit} as={0.1218*unit} pd={0.84*unit+0.58} ps={0.84*unit+0.58} $ half of MNDN: splits a third
XMNBAL_base dump gup_base dump vss sky130_fd_pr__nfet_01v8_lvt w={0.42*unit} l=0.15 ad={0.1218*unit} as={0.1218*unit} pd={0.84*unit+0.58} ps={0.84*unit+0.58} $ gate load equal to MNDNSPLIT on gupd
XMPBAL_base dump gdn_base dump vdd sky130_fd_pr__pfet_01v8_lvt w={0.55*unit} l=0.35 ad={0.1595*unit} as={0.1595*unit} pd={1.1*unit+0.58} ps={1.1*unit+0.58} $ gate load equal to MPUPSPLIT on gdnd
* A disabled group's common nodes are tied to the dump, so they never float.
XMPKEEP_base dump rstb up_common_base vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XMNKEEP_base dump rst dn_common_base vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
cw_up_common_base up_common_base vss 4f $ wire estimate
cw_dn_common_base dn_common_base vss 4f $ wire estimate

* CODE0 GROUP SELECT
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

* CODE0 GROUP CURRENT UNITS
XMNSRC_bit0_0 nsink_bit0_0 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit0_0 dn_common_bit0 ngate_bit0 nsink_bit0_0 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit0_0 psource_bit0_0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit0_0 up_common_bit0 pgate_bit0 psource_bit0_0 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss

* CODE0 GROUP DRIVERS
XMP1_gup_bit0 gup_bit0_in upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gup_bit0 gup_bit0_in upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gup_bit0 gup_bit0 gup_bit0_in gup_bit0_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMN2B_gup_bit0 gup_bit0_stack on_bit0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMP2A_gup_bit0 gup_bit0 gup_bit0_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow rise turns the switch off
XMP2B_gup_bit0 gup_bit0 on_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate high when disabled
XMP1_gupd_bit0 gupd_bit0_in up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gupd_bit0 gupd_bit0_in up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gupd_bit0 gupd_bit0 gupd_bit0_in gupd_bit0_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMN2B_gupd_bit0 gupd_bit0_stack on_bit0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong stack: fast fall turns the switch on
XMP2A_gupd_bit0 gupd_bit0 gupd_bit0_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow rise turns the switch off
XMP2B_gupd_bit0 gupd_bit0 on_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate high when disabled
XMP1_gdn_bit0 gdn_bit0_in dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdn_bit0 gdn_bit0_in dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdn_bit0 gdn_bit0_stack off_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMP2B_gdn_bit0 gdn_bit0 gdn_bit0_in gdn_bit0_stack vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMN2A_gdn_bit0 gdn_bit0 gdn_bit0_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow fall turns the switch off
XMN2B_gdn_bit0 gdn_bit0 off_bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate low when disabled
XMP1_gdnd_bit0 gdnd_bit0_in dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdnd_bit0 gdnd_bit0_in dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdnd_bit0 gdnd_bit0_stack off_bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMP2B_gdnd_bit0 gdnd_bit0 gdnd_bit0_in gdnd_bit0_stack vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ strong stack: fast rise turns the switch on
XMN2A_gdnd_bit0 gdnd_bit0 gdnd_bit0_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: slow fall turns the switch off
XMN2B_gdnd_bit0 gdnd_bit0 off_bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: holds the gate low when disabled

* CODE0 GROUP SWITCHES
XMPUP_bit0 vctrl gup_bit0 up_common_bit0 vdd sky130_fd_pr__pfet_01v8_lvt w={1.1*unit} l=0.35 ad={0.319*unit} as={0.319*unit} pd={2.2*unit+0.58} ps={2.2*unit+0.58} $ lvt: 0.1 V drop at the window top at ss
XMPUPDUMP_bit0 dump gupd_bit0 up_common_bit0 vdd sky130_fd_pr__pfet_01v8_lvt w={1.1*unit} l=0.35 ad={0.319*unit} as={0.319*unit} pd={2.2*unit+0.58} ps={2.2*unit+0.58} $ equal to the vctrl side
XMPUPSPLIT_bit0 dump gdnd_bit0 up_common_bit0 vdd sky130_fd_pr__pfet_01v8_lvt w={0.55*unit} l=0.35 ad={0.1595*unit} as={0.1595*unit} pd={1.1*unit+0.58} ps={1.1*unit+0.58} $ half of MPUP: splits a third
XMNDN_bit0 vctrl gdn_bit0 dn_common_bit0 vss sky130_fd_pr__nfet_01v8_lvt w={0.84*unit} l=0.15 ad={0.2436*unit} as={0.2436*unit} pd={1.68*unit+0.58} ps={1.68*unit+0.58} $ lvt: headroom at the kick depth
XMNDNDUMP_bit0 dump gdnd_bit0 dn_common_bit0 vss sky130_fd_pr__nfet_01v8_lvt w={0.84*unit} l=0.15 ad={0.2436*unit} as={0.2436*unit} pd={1.68*unit+0.58} ps={1.68*unit+0.58} $ equal to the vctrl side
XMNDNSPLIT_bit0 dump gupd_bit0 dn_common_bit0 vss sky130_fd_pr__nfet_01v8_lvt w={0.42*unit} l=0.15 ad={0.1218*unit} as={0.1218*unit} pd={0.84*unit+0.58} ps={0.84*unit+0.58} $ half of MNDN: splits a third
XMNBAL_bit0 dump gup_bit0 dump vss sky130_fd_pr__nfet_01v8_lvt w={0.42*unit} l=0.15 ad={0.1218*unit} as={0.1218*unit} pd={0.84*unit+0.58} ps={0.84*unit+0.58} $ gate load equal to MNDNSPLIT on gupd
XMPBAL_bit0 dump gdn_bit0 dump vdd sky130_fd_pr__pfet_01v8_lvt w={0.55*unit} l=0.35 ad={0.1595*unit} as={0.1595*unit} pd={1.1*unit+0.58} ps={1.1*unit+0.58} $ gate load equal to MPUPSPLIT on gdnd
XMPKEEP_bit0 dump on_bit0 up_common_bit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XMNKEEP_bit0 dump off_bit0 dn_common_bit0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
cw_up_common_bit0 up_common_bit0 vss 4f $ wire estimate
cw_dn_common_bit0 dn_common_bit0 vss 4f $ wire estimate

* CODE1 GROUP SELECT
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

* CODE1 GROUP CURRENT UNITS
XMNSRC_bit1_0 nsink_bit1_0 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit1_0 dn_common_bit1 ngate_bit1 nsink_bit1_0 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit1_0 psource_bit1_0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit1_0 up_common_bit1 pgate_bit1 psource_bit1_0 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss
XMNSRC_bit1_1 nsink_bit1_1 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit1_1 dn_common_bit1 ngate_bit1 nsink_bit1_1 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit1_1 psource_bit1_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit1_1 up_common_bit1 pgate_bit1 psource_bit1_1 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss

* CODE1 GROUP DRIVERS
XMP1_gup_bit1 gup_bit1_in upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gup_bit1 gup_bit1_in upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gup_bit1 gup_bit1 gup_bit1_in gup_bit1_stack vss sky130_fd_pr__nfet_01v8 w=2.1213 l=0.15 ad=0.6152 as=0.6152 pd=4.8226 ps=4.8226 $ strong stack: fast fall turns the switch on
XMN2B_gup_bit1 gup_bit1_stack on_bit1 vss vss sky130_fd_pr__nfet_01v8 w=2.1213 l=0.15 ad=0.6152 as=0.6152 pd=4.8226 ps=4.8226 $ strong stack: fast fall turns the switch on
XMP2A_gup_bit1 gup_bit1 gup_bit1_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: slow rise turns the switch off
XMP2B_gup_bit1 gup_bit1 on_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: holds the gate high when disabled
XMP1_gupd_bit1 gupd_bit1_in up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gupd_bit1 gupd_bit1_in up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gupd_bit1 gupd_bit1 gupd_bit1_in gupd_bit1_stack vss sky130_fd_pr__nfet_01v8 w=2.1213 l=0.15 ad=0.6152 as=0.6152 pd=4.8226 ps=4.8226 $ strong stack: fast fall turns the switch on
XMN2B_gupd_bit1 gupd_bit1_stack on_bit1 vss vss sky130_fd_pr__nfet_01v8 w=2.1213 l=0.15 ad=0.6152 as=0.6152 pd=4.8226 ps=4.8226 $ strong stack: fast fall turns the switch on
XMP2A_gupd_bit1 gupd_bit1 gupd_bit1_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: slow rise turns the switch off
XMP2B_gupd_bit1 gupd_bit1 on_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: holds the gate high when disabled
XMP1_gdn_bit1 gdn_bit1_in dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdn_bit1 gdn_bit1_in dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdn_bit1 gdn_bit1_stack off_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5355 l=0.15 ad=1.0253 as=1.0253 pd=7.6511 ps=7.6511 $ strong stack: fast rise turns the switch on
XMP2B_gdn_bit1 gdn_bit1 gdn_bit1_in gdn_bit1_stack vdd sky130_fd_pr__pfet_01v8 w=3.5355 l=0.15 ad=1.0253 as=1.0253 pd=7.6511 ps=7.6511 $ strong stack: fast rise turns the switch on
XMN2A_gdn_bit1 gdn_bit1 gdn_bit1_in vss vss sky130_fd_pr__nfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: slow fall turns the switch off
XMN2B_gdn_bit1 gdn_bit1 off_bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: holds the gate low when disabled
XMP1_gdnd_bit1 gdnd_bit1_in dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdnd_bit1 gdnd_bit1_in dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdnd_bit1 gdnd_bit1_stack off_bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5355 l=0.15 ad=1.0253 as=1.0253 pd=7.6511 ps=7.6511 $ strong stack: fast rise turns the switch on
XMP2B_gdnd_bit1 gdnd_bit1 gdnd_bit1_in gdnd_bit1_stack vdd sky130_fd_pr__pfet_01v8 w=3.5355 l=0.15 ad=1.0253 as=1.0253 pd=7.6511 ps=7.6511 $ strong stack: fast rise turns the switch on
XMN2A_gdnd_bit1 gdnd_bit1 gdnd_bit1_in vss vss sky130_fd_pr__nfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: slow fall turns the switch off
XMN2B_gdnd_bit1 gdnd_bit1 off_bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.594 l=0.15 ad=0.1723 as=0.1723 pd=1.7679 ps=1.7679 $ weak: holds the gate low when disabled

* CODE1 GROUP SWITCHES
XMPUP_bit1 vctrl gup_bit1 up_common_bit1 vdd sky130_fd_pr__pfet_01v8_lvt w={2.2*unit} l=0.35 ad={0.638*unit} as={0.638*unit} pd={4.4*unit+0.58} ps={4.4*unit+0.58} $ lvt: 0.1 V drop at the window top at ss
XMPUPDUMP_bit1 dump gupd_bit1 up_common_bit1 vdd sky130_fd_pr__pfet_01v8_lvt w={2.2*unit} l=0.35 ad={0.638*unit} as={0.638*unit} pd={4.4*unit+0.58} ps={4.4*unit+0.58} $ equal to the vctrl side
XMPUPSPLIT_bit1 dump gdnd_bit1 up_common_bit1 vdd sky130_fd_pr__pfet_01v8_lvt w={1.1*unit} l=0.35 ad={0.319*unit} as={0.319*unit} pd={2.2*unit+0.58} ps={2.2*unit+0.58} $ half of MPUP: splits a third
XMNDN_bit1 vctrl gdn_bit1 dn_common_bit1 vss sky130_fd_pr__nfet_01v8_lvt w={1.68*unit} l=0.15 ad={0.4872*unit} as={0.4872*unit} pd={3.36*unit+0.58} ps={3.36*unit+0.58} $ lvt: headroom at the kick depth
XMNDNDUMP_bit1 dump gdnd_bit1 dn_common_bit1 vss sky130_fd_pr__nfet_01v8_lvt w={1.68*unit} l=0.15 ad={0.4872*unit} as={0.4872*unit} pd={3.36*unit+0.58} ps={3.36*unit+0.58} $ equal to the vctrl side
XMNDNSPLIT_bit1 dump gupd_bit1 dn_common_bit1 vss sky130_fd_pr__nfet_01v8_lvt w={0.84*unit} l=0.15 ad={0.2436*unit} as={0.2436*unit} pd={1.68*unit+0.58} ps={1.68*unit+0.58} $ half of MNDN: splits a third
XMNBAL_bit1 dump gup_bit1 dump vss sky130_fd_pr__nfet_01v8_lvt w={0.84*unit} l=0.15 ad={0.2436*unit} as={0.2436*unit} pd={1.68*unit+0.58} ps={1.68*unit+0.58} $ gate load equal to MNDNSPLIT on gupd
XMPBAL_bit1 dump gdn_bit1 dump vdd sky130_fd_pr__pfet_01v8_lvt w={1.1*unit} l=0.35 ad={0.319*unit} as={0.319*unit} pd={2.2*unit+0.58} ps={2.2*unit+0.58} $ gate load equal to MPUPSPLIT on gdnd
XMPKEEP_bit1 dump on_bit1 up_common_bit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XMNKEEP_bit1 dump off_bit1 dn_common_bit1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
cw_up_common_bit1 up_common_bit1 vss 6f $ wire estimate
cw_dn_common_bit1 dn_common_bit1 vss 6f $ wire estimate

* CODE2 GROUP SELECT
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

* CODE2 GROUP CURRENT UNITS
XMNSRC_bit2_0 nsink_bit2_0 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit2_0 dn_common_bit2 ngate_bit2 nsink_bit2_0 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit2_0 psource_bit2_0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit2_0 up_common_bit2 pgate_bit2 psource_bit2_0 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss
XMNSRC_bit2_1 nsink_bit2_1 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit2_1 dn_common_bit2 ngate_bit2 nsink_bit2_1 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit2_1 psource_bit2_1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit2_1 up_common_bit2 pgate_bit2 psource_bit2_1 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss
XMNSRC_bit2_2 nsink_bit2_2 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit2_2 dn_common_bit2 ngate_bit2 nsink_bit2_2 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit2_2 psource_bit2_2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit2_2 up_common_bit2 pgate_bit2 psource_bit2_2 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss
XMNSRC_bit2_3 nsink_bit2_3 nbias vss vss sky130_fd_pr__nfet_01v8 w={4*unit} l=2 ad={1.16*unit} as={1.16*unit} pd={8*unit+0.58} ps={8*unit+0.58} $ DN unit, the bias diode's geometry
XMNCAS_bit2_3 dn_common_bit2 ngate_bit2 nsink_bit2_3 vss sky130_fd_pr__nfet_01v8 w={3*unit} l=0.5 ad={0.87*unit} as={0.87*unit} pd={6*unit+0.58} ps={6*unit+0.58} $ wide: 0.1 V of headroom at the kick depth
XMPSRC_bit2_3 psource_bit2_3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w={16*unit} l=1 ad={4.64*unit} as={4.64*unit} pd={32*unit+0.58} ps={32*unit+0.58} $ wide: low Vdsat for the window top at ss
XMPCAS_bit2_3 up_common_bit2 pgate_bit2 psource_bit2_3 vdd sky130_fd_pr__pfet_01v8 w={8*unit} l=0.5 ad={2.32*unit} as={2.32*unit} pd={16*unit+0.58} ps={16*unit+0.58} $ wide: low Vdsat for the window top at ss

* CODE2 GROUP DRIVERS
XMP1_gup_bit2 gup_bit2_in upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gup_bit2 gup_bit2_in upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gup_bit2 gup_bit2 gup_bit2_in gup_bit2_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong stack: fast fall turns the switch on
XMN2B_gup_bit2 gup_bit2_stack on_bit2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong stack: fast fall turns the switch on
XMP2A_gup_bit2 gup_bit2 gup_bit2_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: slow rise turns the switch off
XMP2B_gup_bit2 gup_bit2 on_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: holds the gate high when disabled
XMP1_gupd_bit2 gupd_bit2_in up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gupd_bit2 gupd_bit2_in up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMN2A_gupd_bit2 gupd_bit2 gupd_bit2_in gupd_bit2_stack vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong stack: fast fall turns the switch on
XMN2B_gupd_bit2 gupd_bit2_stack on_bit2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong stack: fast fall turns the switch on
XMP2A_gupd_bit2 gupd_bit2 gupd_bit2_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: slow rise turns the switch off
XMP2B_gupd_bit2 gupd_bit2 on_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: holds the gate high when disabled
XMP1_gdn_bit2 gdn_bit2_in dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdn_bit2 gdn_bit2_in dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdn_bit2 gdn_bit2_stack off_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong stack: fast rise turns the switch on
XMP2B_gdn_bit2 gdn_bit2 gdn_bit2_in gdn_bit2_stack vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong stack: fast rise turns the switch on
XMN2A_gdn_bit2 gdn_bit2 gdn_bit2_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: slow fall turns the switch off
XMN2B_gdn_bit2 gdn_bit2 off_bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: holds the gate low when disabled
XMP1_gdnd_bit2 gdnd_bit2_in dnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal first stage on every PFD output
XMN1_gdnd_bit2 gdnd_bit2_in dnb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ equal first stage on every PFD output
XMP2A_gdnd_bit2 gdnd_bit2_stack off_bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong stack: fast rise turns the switch on
XMP2B_gdnd_bit2 gdnd_bit2 gdnd_bit2_in gdnd_bit2_stack vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ strong stack: fast rise turns the switch on
XMN2A_gdnd_bit2 gdnd_bit2 gdnd_bit2_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: slow fall turns the switch off
XMN2B_gdnd_bit2 gdnd_bit2 off_bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak: holds the gate low when disabled

* CODE2 GROUP SWITCHES
XMPUP_bit2 vctrl gup_bit2 up_common_bit2 vdd sky130_fd_pr__pfet_01v8_lvt w={4.4*unit} l=0.35 ad={1.276*unit} as={1.276*unit} pd={8.8*unit+0.58} ps={8.8*unit+0.58} $ lvt: 0.1 V drop at the window top at ss
XMPUPDUMP_bit2 dump gupd_bit2 up_common_bit2 vdd sky130_fd_pr__pfet_01v8_lvt w={4.4*unit} l=0.35 ad={1.276*unit} as={1.276*unit} pd={8.8*unit+0.58} ps={8.8*unit+0.58} $ equal to the vctrl side
XMPUPSPLIT_bit2 dump gdnd_bit2 up_common_bit2 vdd sky130_fd_pr__pfet_01v8_lvt w={2.2*unit} l=0.35 ad={0.638*unit} as={0.638*unit} pd={4.4*unit+0.58} ps={4.4*unit+0.58} $ half of MPUP: splits a third
XMNDN_bit2 vctrl gdn_bit2 dn_common_bit2 vss sky130_fd_pr__nfet_01v8_lvt w={3.36*unit} l=0.15 ad={0.9744*unit} as={0.9744*unit} pd={6.72*unit+0.58} ps={6.72*unit+0.58} $ lvt: headroom at the kick depth
XMNDNDUMP_bit2 dump gdnd_bit2 dn_common_bit2 vss sky130_fd_pr__nfet_01v8_lvt w={3.36*unit} l=0.15 ad={0.9744*unit} as={0.9744*unit} pd={6.72*unit+0.58} ps={6.72*unit+0.58} $ equal to the vctrl side
XMNDNSPLIT_bit2 dump gupd_bit2 dn_common_bit2 vss sky130_fd_pr__nfet_01v8_lvt w={1.68*unit} l=0.15 ad={0.4872*unit} as={0.4872*unit} pd={3.36*unit+0.58} ps={3.36*unit+0.58} $ half of MNDN: splits a third
XMNBAL_bit2 dump gup_bit2 dump vss sky130_fd_pr__nfet_01v8_lvt w={1.68*unit} l=0.15 ad={0.4872*unit} as={0.4872*unit} pd={3.36*unit+0.58} ps={3.36*unit+0.58} $ gate load equal to MNDNSPLIT on gupd
XMPBAL_bit2 dump gdn_bit2 dump vdd sky130_fd_pr__pfet_01v8_lvt w={2.2*unit} l=0.35 ad={0.638*unit} as={0.638*unit} pd={4.4*unit+0.58} ps={4.4*unit+0.58} $ gate load equal to MPUPSPLIT on gdnd
XMPKEEP_bit2 dump on_bit2 up_common_bit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
XMNKEEP_bit2 dump off_bit2 dn_common_bit2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: static
cw_up_common_bit2 up_common_bit2 vss 10f $ wire estimate
cw_dn_common_bit2 dn_common_bit2 vss 10f $ wire estimate

* DUMP FOLLOWER
* Two stages, so the dump sits within 0.2 mV of vctrl from 0.7 to 1.3 V and moves 0.2 mV per uA of UP and DN
* mismatch. An offset here is charge shared at every switch edge.
XMNFTAIL ftail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one bias unit: 10 uA
XMNFINP fdiode dump ftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: input range down to 0.7 V
XMNFINN fout vctrl ftail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt: input range down to 0.7 V
XMPFLOADD fdiode fdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: input range up to 1.3 V
XMPFLOADO fout fdiode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: input range up to 1.3 V
XMPFDRIVE0 dump fout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four load copies: no systematic offset
XMPFDRIVE1 dump fout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four load copies: no systematic offset
XMPFDRIVE2 dump fout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four load copies: no systematic offset
XMPFDRIVE3 dump fout vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four load copies: no systematic offset
XMNFSINK0 dump nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two bias units: 20 uA class-A sink
XMNFSINK1 dump nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two bias units: 20 uA class-A sink
XCFCOMP fout dump sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Miller capacitor, about 0.2 pF
XCDUMP dump vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF: holds the dump between pulses

* LOOP CAPACITOR AND RESET
XCLOOP vctrl vss sky130_fd_pr__cap_mim_m3_1 w={cloop_side} l={cloop_side} $ C_loop
XMNRESET vctrl rst vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L=0.5: low leakage hot
XMPRESET vctrl rstb vmid vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt, L=0.5: low leakage hot

cw_vctrl vctrl vss 5f $ wire estimate
cw_dump dump vss 5f $ wire estimate
.ends
