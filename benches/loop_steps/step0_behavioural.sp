loop step 0: behavioural line, pfd and pump, 800 MHz

.param period=1.25n
.param icp=40u
.param vstart=0.85

* REFERENCE
vsrc ref_src 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rsrc ref_src clk0 50
cin clk0 0 10f

* LINE
* A stage slews its node at the starving current towards the inverse of its input.
.param cnode=10f imin=25u kv=32.7u
.func istarve(v) {imin + kv*4*max(v-0.5,0)*max(v-0.5,0)}
.func target(v) {vdd*(0.5-0.5*tanh((v-vdd/2)/0.03))}
b1 0 x1 i = istarve(v(vctrl))*tanh((target(v(clk0))-v(x1))/0.1)
b2 0 x2 i = istarve(v(vctrl))*tanh((target(v(x1))-v(x2))/0.1)
b3 0 x3 i = istarve(v(vctrl))*tanh((target(v(x2))-v(x3))/0.1)
b4 0 x4 i = istarve(v(vctrl))*tanh((target(v(x3))-v(x4))/0.1)
b5 0 x5 i = istarve(v(vctrl))*tanh((target(v(x4))-v(x5))/0.1)
b6 0 x6 i = istarve(v(vctrl))*tanh((target(v(x5))-v(x6))/0.1)
b7 0 x7 i = istarve(v(vctrl))*tanh((target(v(x6))-v(x7))/0.1)
b8 0 clk8 i = istarve(v(vctrl))*tanh((target(v(x7))-v(clk8))/0.1)
c1 x1 0 {cnode}
c2 x2 0 {cnode}
c3 x3 0 {cnode}
c4 x4 0 {cnode}
c5 x5 0 {cnode}
c6 x6 0 {cnode}
c7 x7 0 {cnode}
c8 clk8 0 {cnode}

* PFD
aref [clk0] [dclk0] bridge_in
afb [clk8] [dclk8] bridge_in
ahigh high tie_high
alow low tie_low
aup high dclk0 low rst upq upqb flop
adn high dclk8 low rst dnq dnqb flop
aboth [upq dnq] rst reset_gate
aout [upq dnq] [up dn] bridge_out
.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model tie_high d_pullup
.model tie_low d_pulldown
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model reset_gate d_and(rise_delay=100p fall_delay=20p)

* PUMP
bpump 0 vctrl i = icp*(v(up)-v(dn))
cloop vctrl 0 1p
.ic v(vctrl)={vstart}

.control
set num_threads=1
option method=trap
tran 1p 125n 0 25p
let hv = 0.9
meas tran e_first trig v(clk0) val=0.9 rise=2 targ v(clk8) val=0.9 rise=1
meas tran e_last trig v(clk0) val=0.9 rise=100 targ v(clk8) val=0.9 rise=99
meas tran vctrl_end find v(vctrl) at=124n
let e_first_ps = e_first*1e12
let e_last_ps = e_last*1e12
echo "e_first_ps = $&e_first_ps"
echo "e_last_ps = $&e_last_ps"
echo "vctrl_end_v = $&vctrl_end"
.endc
.end
