.subckt inbuf vdd vss ref_in ref refb

* INPUT INVERTER
XMP1 in_b ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 P/N, light load on the pad
XMN1 in_b ref_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2:1 P/N, light load on the pad

* TRUE BRANCH
XMP2 true_mid in_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the pass gate of the other branch
XMN2 true_mid in_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the pass gate of the other branch

* COMPLEMENT BRANCH
* The pass gate is always on and stands in for one inverter delay, so both outputs leave from in_b together.
XMP3 comp_mid vss in_b vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ delay trim against XMP2
XMN3 comp_mid vdd in_b vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ delay trim against XMN2

* OUTPUT DRIVERS
* The two paths to ref and refb differ, so each driver pair is trimmed until both outputs keep the pad duty at tt
* (within 1.2 % at ss and ff). The line loses a short phase first, so a duty error here costs edge margin.
XMP4 refb true_mid vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 30 fF load in 40 ps, trimmed with XMN4 for the duty of refb
XMN4 refb true_mid vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 30 fF load in 40 ps, trimmed with XMP4
XMP5 ref comp_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ trimmed with XMN5 for the duty of ref
XMN5 ref comp_mid vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ trimmed with XMP5

* OUTPUT ALIGNMENT
XMP6 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, a sixth of the driver
XMN6 ref refb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, a sixth of the driver
XMP7 refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, a sixth of the driver
XMN7 refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ weak, a sixth of the driver

* REFB BALANCE LOAD
* The divider and the watchdog hang on ref only, so refb carries an equal MOS load to keep the pair aligned.
XMC1 vss refb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 20 fF, two 10 fF inputs

cw_in_b in_b vss 2f $ wire estimate
cw_true_mid true_mid vss 2f $ wire estimate
cw_comp_mid comp_mid vss 2f $ wire estimate
cw_ref ref vss 5f $ wire estimate
cw_refb refb vss 5f $ wire estimate
.ends
