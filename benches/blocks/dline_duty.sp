dline_duty: clock at 45 and 55 % duty through each line to t8 over vctrl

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
set lost = 0

foreach isfast 1 0
  if $isfast = 1
    set line = fast
    alter vsel dc = $vd
    set periods = ( 1.25n )
    set frequencies = ( 800 )
  else
    set line = slow
    alter vsel dc = 0
    set periods = ( 1.25n 1.6667n )
    set frequencies = ( 800 600 )
  end
  set k = 1
  foreach per $periods
    set mhz = $frequencies[$k]
    foreach duty 45 55
      set n = 0
      foreach tag 0v00 0v60 0v80 1v00 1v25 1v50
        compose vcs values 0 0.6 0.8 1.0 1.25 1.5
        let vc = vcs[$n]
        alter vvctrl dc = $&vc
        let pw = $duty/100*$per - 40p
        alter @vref[pulse] = [ 0 $vd 0.2n 40p 40p $&pw $per ]
        let tfrom = 8n
        let tstop = tfrom + 4*$per
        set tfrom = $&tfrom
        set tstop = $&tstop
        tran 2p $tstop 0 8p

* Four periods of the reference must give exactly four full-swing edges at t8 and clk8.
        let t8max = -1
        let t8min = 9
        let c8max = -1
        let c8min = 9
        let e4 = -1
        let e5 = -1
        meas tran t8max max v(t8) from=$tfrom to=$tstop
        meas tran t8min min v(t8) from=$tfrom to=$tstop
        meas tran c8max max v(clk8) from=$tfrom to=$tstop
        meas tran c8min min v(clk8) from=$tfrom to=$tstop
        meas tran e4 when v(clk8)=$vh rise=4 td=$tfrom
        meas tran e5 when v(clk8)=$vh rise=5 td=$tfrom
        let reaches = (t8max gt 1.3)*(t8min lt 0.2)*(c8max gt 0.9*$vd)*(c8min lt 0.1*$vd)*(e4 gt 0)*(e5 lt 0)
        let swing_mv = (t8max - t8min)*1000
        echo "{$line}_{$mhz}mhz_{$duty}pct_{$tag}_t8_swing_mv = $&swing_mv"
        echo "{$line}_{$mhz}mhz_{$duty}pct_{$tag}_clock_reaches_t8 = $&reaches"
        if $n > 0
          if reaches < 1
            let lostnew = $lost + 1
            set lost = $&lostnew
          end
        end
        let nn = $n + 1
        set n = $&nn
      end
    end
    let kk = $k + 1
    set k = $&kk
  end
end

* A lost clock at vctrl = 0 V is reported above but does not fail the deck.
echo "lost_points_0v60_to_1v50 = $lost"
.endc
.end
