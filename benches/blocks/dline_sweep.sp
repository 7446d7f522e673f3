dline_sweep: tuning curve of both lines from vctrl = 1.5 V down to 0 V on vreg at 1.5 V

* SUPPLIES AND BIAS
vvdd vdd 0 {vdd}
vvreg vreg 0 1.5
vhalf half 0 {vdd/2}
von on 0 {vdd}
xbias vdd 0 on vref nbias pbias bias
vvctrl vctrl 0 1.5
vsel sel_fast 0 {vdd}

* REFERENCE FROM THE PAD
vref source 0 pulse(0 {vdd} 0 40p 40p 460p 1n)
rsource source ref_in 50

* DELAY PATH
xinbuf vdd 0 ref_in ref refb inbuf
cdivider ref 0 20f
xline vreg 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuffers vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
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
option method=trap
op
let vh = v(half)
let vd = 2*vh
set vh = $&vh
set vd = $&vd
set failed = 0

* The sweep runs down in vctrl, and each point is clocked 10 % slower than the delay of the point before, so the
* reference stays near the period the line would lock to and every edge is carried.
foreach isfast 1 0
  if $isfast = 1
    set line = fast
    alter vsel dc = $vd
  else
    set line = slow
    alter vsel dc = 0
  end
  set per = 1e-9
  set n = 0
  foreach tag 1v50 1v40 1v30 1v20 1v10 1v00 0v90 0v80 0v70 0v60 0v50 0v40 0v30 0v20 0v10 0v00
    compose vcs values 1.5 1.4 1.3 1.2 1.1 1.0 0.9 0.8 0.7 0.6 0.5 0.4 0.3 0.2 0.1 0.0
    let vc = vcs[$n]
    alter vvctrl dc = $&vc
    let pw = $per/2 - 40e-12
    alter @vref[pulse] = [ 0 $vd 0 40p 40p $&pw $per ]
    let tstop = 7*$per
    let tfrom = 3*$per
    let tmax = $per/50
    set tstop = $&tstop
    set tfrom = $&tfrom
    set tmax = $&tmax
    tran 2p $tstop 0 $tmax

* CHAINED TAPS
    let xc0 = -1
    let xc8 = -1
    meas tran xc0 when v(clk0)=$vh rise=1 td=$tfrom
    let tp = xc0
    meas tran xc1 when v(clk1)=$vh rise=1 td=$&tp
    let tp = xc1
    meas tran xc2 when v(clk2)=$vh rise=1 td=$&tp
    let tp = xc2
    meas tran xc3 when v(clk3)=$vh rise=1 td=$&tp
    let tp = xc3
    meas tran xc4 when v(clk4)=$vh rise=1 td=$&tp
    let tp = xc4
    meas tran xc5 when v(clk5)=$vh rise=1 td=$&tp
    let tp = xc5
    meas tran xc6 when v(clk6)=$vh rise=1 td=$&tp
    let tp = xc6
    meas tran xc7 when v(clk7)=$vh rise=1 td=$&tp
    let tp = xc7
    meas tran xc8 when v(clk8)=$vh rise=1 td=$&tp
    let d = (xc8 - xc0)
    if d <= 0
      let failed = $failed + 1
      set failed = $&failed
    end
    let d_ps = d*1e12
    let per_ps = $per*1e12
    echo "{$line}_tune_{$tag}_ps = $&d_ps"
    echo "{$line}_period_{$tag}_ps = $&per_ps"
    let pn = 1.1*d
    set per = $&pn
    let nn = $n + 1
    set n = $&nn
  end
end

echo "failed_points = $failed"
if $failed > 0
  quit 1
end
.endc
.end
