loop step 2: transistor delay path and pfd, behavioural pump, 800 MHz

.param period=1.25n
.param icp=120u
.param vstart=0.85

vdd vdd 0 {vdd}
vsrc ref_src 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rsrc ref_src ref_in 50

.include benches/loop_steps/common_line.inc

* PFD
ven en 0 {vdd}
vforce_up force_up 0 0
vforce_dn force_dn 0 0
xpfd vdd 0 obs0 obs8 obs4 en force_up force_dn up upb dn dnb pfd
cup up 0 8f
cupb upb 0 8f
cdn dn 0 8f
cdnb dnb 0 8f

* PUMP
bpump 0 vctrl i = icp*(v(up)-v(dn))/{vdd}
cloop vctrl 0 1p
.ic v(vctrl)={vstart}

.include benches/loop_steps/measure.inc
.end
