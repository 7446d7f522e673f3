dline_inbuf: reference buffer alignment and phase_buf static current

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vvreg vreg 0 1.5
vhalf half 0 {vdd/2}
ibias vreg nbias 10u
XMBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvctrl vctrl 0 1.0
vsel sel_fast 0 {vdd}

* REFERENCE FROM THE PAD
vref source 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
rsource source ref_in 50

* DELAY PATH
xinbuf vdd 0 ref_in ref refb inbuf
cdivider ref 0 20f
xline vreg 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuffers vdd_buf 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf
cclk0 clk0 0 20f
cclk1 clk1 0 20f
cclk2 clk2 0 20f
cclk3 clk3 0 20f
cclk4 clk4 0 20f
cclk5 clk5 0 20f
cclk6 clk6 0 20f
cclk7 clk7 0 20f
cclk8 clk8 0 20f
cobs0 obs0 0 15f
cobs1 obs1 0 15f
cobs2 obs2 0 15f
cobs3 obs3 0 15f
cobs4 obs4 0 15f
cobs5 obs5 0 15f
cobs6 obs6 0 15f
cobs7 obs7 0 15f
cobs8 obs8 0 15f

.control
set num_threads=1
op
let vh = v(half)
set vh = $&vh
let vd = 2*vh
set vd = $&vd
* Taps held high at 1.5 V show the input inverters' static current on 1.8 V.
alter @vref[pulse] = [ $vd $vd 0.2n 40p 40p 1n 2n ]
op
let static_ua = -i(vbuf)*1e6
let t0_v = v(t0)
let t1_v = v(t1)
echo "phase_buf_static_current_ua = $&static_ua"
echo "static_t0_v = $&t0_v"
echo "static_t1_v = $&t1_v"

foreach duty 0.45 0.55
  let pw = $duty*1.25n - 40p
  alter @vref[pulse] = [ 0 $vd 0.2n 40p 40p $&pw 1.25n ]
  tran 2p 5n 0 4p
  let skew_r = 1
  let skew_f = 1
  let dref = -1
  meas tran skew_r trig v(ref) val=$vh rise=3 targ v(refb) val=$vh fall=3
  meas tran skew_f trig v(ref) val=$vh fall=3 targ v(refb) val=$vh rise=3
  meas tran dref trig v(ref_in) val=$vh rise=3 targ v(ref) val=$vh rise=3
  let sr = skew_r*1e12
  let sf = skew_f*1e12
  let dr = dref*1e12
  echo "inbuf_skew_rise_{$duty}_ps = $&sr"
  echo "inbuf_skew_fall_{$duty}_ps = $&sf"
  echo "inbuf_delay_{$duty}_ps = $&dr"
end
.endc
.end
