dline_sweep: line delay against vctrl, both lines in turn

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
let vd = 2*vh
set vh = $&vh
set vd = $&vd
set failed = 0

foreach isfast 1 0
  if $isfast = 1
    set line = fast
    alter vsel dc = $vd
    set per = 1.25n
    set target = 1250
  else
    set line = slow
    alter vsel dc = 0
    set per = 1.6667n
    set target = 1667
  end
  set n = 0
  foreach tag 0v00 0v78 0v80 0v82 1v00 1v23 1v25 1v27
    compose vcs values 0 0.78 0.8 0.82 1.0 1.23 1.25 1.27
    let vc = vcs[$n]
    alter vvctrl dc = $&vc
    if $n = 0
* 800 MHz at 45 % duty must still pass a fully starved line
      let pw = 0.45*1.25n - 40p
      let pr = 1.25n
      let tstop = 12n
    else
      let pw = 0.5*$per - 40p
      let pr = $per
      let tstop = 4*$per + 6n
    end
    alter @vref[pulse] = [ 0 $vd 0.2n 40p 40p $&pw $&pr ]
    let tfrom = tstop - 5n
    set tfrom = $&tfrom
    tran 2p $&tstop 0 8p

    let bad = 0
    let xt8 = -1
    let xc8 = -1
    let toggles = 1
    if $n = 0
      let t8max = -1
      let t8min = 9
      meas tran t8max max v(t8) from=8n to=12n
      meas tran t8min min v(t8) from=8n to=12n
      let swing_mv = (t8max - t8min)*1000
      let toggles = 0
      if t8max > 1.3
        if t8min < 0.2
          let toggles = 1
        end
      end
      echo "{$line}_t8_swing_0v00_mv = $&swing_mv"
      echo "{$line}_clock_reaches_t8 = $&toggles"
    end

* Skip the delay measures when the clock is lost, so a stalled line reads as a figure.
    if toggles > 0
* Chain the taps one by one, so the edge count stays right when D exceeds T.
    meas tran xt0 when v(t0)=0.75 rise=1 td=$tfrom
    let tp = xt0
    meas tran xt1 when v(t1)=0.75 rise=1 td=$&tp
    let tp = xt1
    meas tran xt2 when v(t2)=0.75 rise=1 td=$&tp
    let tp = xt2
    meas tran xt3 when v(t3)=0.75 rise=1 td=$&tp
    let tp = xt3
    meas tran xt4 when v(t4)=0.75 rise=1 td=$&tp
    let tp = xt4
    meas tran xt5 when v(t5)=0.75 rise=1 td=$&tp
    let tp = xt5
    meas tran xt6 when v(t6)=0.75 rise=1 td=$&tp
    let tp = xt6
    meas tran xt7 when v(t7)=0.75 rise=1 td=$&tp
    let tp = xt7
    meas tran xt8 when v(t8)=0.75 rise=1 td=$&tp
    let tp = xt8
    let dt = xt8 - xt0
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
    let tp = xc8
    let dc = xc8 - xc0
    if xt8 < $tfrom
      let dt = -1
    end
    if xc8 < $tfrom
      let dc = -1
    end
    if $n > 0
      if dt < 0
        let bad = bad + 1
      end
      if dc < 0
        let bad = bad + 1
      end
    end
    let dline_ps = dt*1e12
    let dclk_ps = dc*1e12
    let stage_ps = dclk_ps/8
    set d_{$n} = $&dclk_ps
    echo "{$line}_d_{$tag}_ps = $&dclk_ps"
    echo "{$line}_tap_d_{$tag}_ps = $&dline_ps"
    echo "{$line}_stage_{$tag}_ps = $&stage_ps"
    else
      set d_{$n} = -1
      echo "{$line}_d_{$tag}_ps = -1"
    end


    if $n = 4
      let rise_a = -1
      let fall_a = -1
      let s1 = -1
      let s2 = -1
      let ivreg = 0
      let ibuf = 0
      meas tran fall_a trig v(xline.a3_{$line}) val=0.75 rise=3 targ v(xline.a4_{$line}) val=0.75 fall=3
      meas tran rise_a trig v(xline.a4_{$line}) val=0.75 fall=3 targ v(xline.a5_{$line}) val=0.75 rise=3
      meas tran s1 trig v(t3) val=0.75 rise=3 targ v(t4) val=0.75 rise=3
      meas tran s2 trig v(t4) val=0.75 rise=3 targ v(t5) val=0.75 rise=3
      let tstart = 3n
      let tend = 3n + 2*$per
      meas tran ivreg avg i(vvreg) from=$&tstart to=$&tend
      meas tran ibuf avg i(vbuf) from=$&tstart to=$&tend
      if fall_a < 0
        let bad = bad + 1
      end
      if rise_a < 0
        let bad = bad + 1
      end
      let rise_ps = rise_a*1e12
      let fall_ps = fall_a*1e12
      let mismatch_pct = 200*(rise_a - fall_a)/(rise_a + fall_a)
      let odd_ps = s1*1e12
      let even_ps = s2*1e12
      let ivreg_ua = -ivreg*1e6
      let pline_mw = -ivreg*1.5*1e3
      let pbuf_mw = -ibuf*$vd*1e3
      echo "{$line}_rise_1v00_ps = $&rise_ps"
      echo "{$line}_fall_1v00_ps = $&fall_ps"
      echo "{$line}_rise_fall_mismatch_pct = $&mismatch_pct"
      echo "{$line}_spacing_t3_t4_ps = $&odd_ps"
      echo "{$line}_spacing_t4_t5_ps = $&even_ps"
      echo "{$line}_vreg_current_ua = $&ivreg_ua"
      echo "{$line}_line_power_mw = $&pline_mw"
      echo "{$line}_phase_buf_power_mw = $&pbuf_mw"
    end

    let f = $failed + bad
    set failed = $&f
    let nn = $n + 1
    set n = $&nn
  end

* GAIN AND STARVED SHARE
  let kdl_lo = ($d_1 - $d_3)/40
  let kdl_hi = ($d_5 - $d_7)/40
  let kdl_ratio = kdl_lo/kdl_hi
  let tuning = $d_2/$d_6
  echo "{$line}_kdl_0v80_ps_per_mv = $&kdl_lo"
  echo "{$line}_kdl_1v25_ps_per_mv = $&kdl_hi"
  echo "{$line}_kdl_ratio = $&kdl_ratio"
  echo "{$line}_tuning_ratio = $&tuning"
  let d1 = $d_2
  let d2 = $d_4
  let d3 = $d_6
  let r = (d1 - d2)/(d2 - d3)
  let a = 0.8
  let v0 = (a*1.25 - r*0.8)/(a - r)
  let cfit = (d1 - d2)/(1/(0.8 - v0) - 1/(1.0 - v0))
  let dfix = d1 - cfit/(0.8 - v0)
  let s_lo = (cfit/(0.8 - v0))/d1
  let s_hi = (cfit/(1.25 - v0))/d3
  let vlock = v0 + cfit/($target - dfix)
  echo "{$line}_fit_v0_v = $&v0"
  echo "{$line}_fit_dfix_ps = $&dfix"
  echo "{$line}_starved_share_0v80 = $&s_lo"
  echo "{$line}_starved_share_1v25 = $&s_hi"
  echo "{$line}_vctrl_at_lock_v = $&vlock"
  if $isfast = 1
    set fast_lo = $d_2
  else
    set slow_hi = $d_6
  end
end

let overlap = 100*($fast_lo/$slow_hi - 1)
echo "overlap_pct = $&overlap"

echo "failed_measures = $failed"
if $failed > 0
  quit 1
end
.endc
.end
