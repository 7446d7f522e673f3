dline_probe: delay and operating point of one line over vctrl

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
set line = fast
set isslow = 0
if $isslow = 1
  set line = slow
  alter vsel dc = 0
end
foreach vc 0.8 1.0 1.25 3
  alter vvctrl dc = $vc
  op
  let ireg = -i(vvreg)*1e6
  let vp = v(xline.pstarve_{$line})
  let vn = v(xline.nstarve_{$line})
  let vs = v(xline.x{$line}_control.sum_n)
  echo "op $vc pstarve=$&vp nstarve=$&vn sum=$&vs ivreg_ua=$&ireg"
  tran 2p 7n 0 8p
  meas tran x0 when v(t0)=0.75 rise=1 td=3n
  let tp = x0
  meas tran x1 when v(t1)=0.75 rise=1 td=$&tp
  let tp = x1
  meas tran x2 when v(t2)=0.75 rise=1 td=$&tp
  let tp = x2
  meas tran x3 when v(t3)=0.75 rise=1 td=$&tp
  let tp = x3
  meas tran x4 when v(t4)=0.75 rise=1 td=$&tp
  let tp = x4
  meas tran x5 when v(t5)=0.75 rise=1 td=$&tp
  let tp = x5
  meas tran x6 when v(t6)=0.75 rise=1 td=$&tp
  let tp = x6
  meas tran x7 when v(t7)=0.75 rise=1 td=$&tp
  let tp = x7
  meas tran x8 when v(t8)=0.75 rise=1 td=$&tp
  let d = (x8 - x0)*1e12
  meas tran f1 trig v(xline.a3_{$line}) val=0.75 rise=2 targ v(xline.a4_{$line}) val=0.75 fall=2
  meas tran r1 trig v(xline.a4_{$line}) val=0.75 fall=2 targ v(xline.a5_{$line}) val=0.75 rise=2
  meas tran s34 trig v(t3) val=0.75 rise=2 targ v(t4) val=0.75 rise=2
  meas tran s45 trig v(t4) val=0.75 rise=2 targ v(t5) val=0.75 rise=2
  meas tran iavg avg i(vvreg) from=3n to=5.5n
  let rf = 200*(r1 - f1)/(r1 + f1)
  let ia = -iavg*1e6
  echo "tr $vc d_ps=$&d rise_ps=$&r1 fall_ps=$&f1 rf_pct=$&rf ivreg_ua=$&ia t3_t4=$&s34 t4_t5=$&s45"
end
.endc
.end
