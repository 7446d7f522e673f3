loop step 3: transistor delay path, pfd and pump, 800 MHz

.param period=1.25n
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

* PUMP AT CODE 2
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vrst rst 0 0
vvmid vmid_src 0 1.0
rvmid vmid_src vmid 2k
xpump vdd 0 nbias up upb dn dnb code0 code1 code2 rst vmid vctrl cpump
.ic v(vctrl)={vstart}

.include benches/loop_steps/measure.inc
.end
