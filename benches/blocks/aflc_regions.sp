aflc and lock_sampler region decode against line delay
.param period=1.25n
.param dratio=1.0
.param duty=0.5
.param tedge=35p
.param tstart=0.5n

vhalf half 0 {vdd/2}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vkick kick 0 0
vclr clr 0 0

* TAP DRIVE
* Ideal observer outputs: obsN rises N*D/8 after obs0 with the duty of the reference.
vref ref_src 0 pulse(0 {vdd} {tstart-0.3n} {tedge} {tedge} {duty*period-tedge} {period})
vobs0 obs0_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {duty*period-tedge} {period})
vobs1 obs1_src 0 pulse(0 {vdd} {tstart+1*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs2 obs2_src 0 pulse(0 {vdd} {tstart+2*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs3 obs3_src 0 pulse(0 {vdd} {tstart+3*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs4 obs4_src 0 pulse(0 {vdd} {tstart+4*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs6 obs6_src 0 pulse(0 {vdd} {tstart+6*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs8 obs8_src 0 pulse(0 {vdd} {tstart+8*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
rref ref_src ref 50
robs0 obs0_src obs0 50
robs1 obs1_src obs1 50
robs2 obs2_src obs2 50
robs3 obs3_src obs3 50
robs4 obs4_src obs4 50
robs6 obs6_src obs6 50
robs8 obs8_src obs8 50

* DEVICES UNDER TEST
xaflc vdd 0 ref obs0 obs2 obs3 obs4 obs6 q3 en kick force_up force_dn upper under pd_en aflc
xsampler vdd 0 obs0 obs1 obs3 obs8 upper clr in_win q3 late7 late3 lock_sampler

* PFD AND LOGIC LOADS
cforce_up force_up 0 4f
cforce_dn force_dn 0 4f
cunder under 0 3f
cpd_en pd_en 0 3f
cin_win in_win 0 3f

.control
set num_threads=1
set mismatches = 0
set overlaps = 0
set glitches = 0
set short_pulses = 0
set points = 0

* POINTS
* Each point is 1000*duty + 100*D/T. Either side of each region boundary a flop samples about 0.035T from
* a CLK0 edge, D = 0.8T at 55 % duty puts the falling CLK0 62 ps before CLK6, and 2.03T and 2.1T are the
* forcing and decode cases just above 2T.
foreach code 45050 45055 45065 45100 45129 45138 45195 45203 45210 45260 45380 55050 55069 55078 55080 55100 55129 55138 55195 55203 55210 55260 55380
  let dutyv = floor($code/1000)
  let dpv = $code - 1000*dutyv
  set duty = "$&dutyv"
  set dp = "$&dpv"
  let dv = dpv/100
  let du = dutyv/100
  alterparam dratio = $&dv
  alterparam duty = $&du
  reset
  let tper = 1.25e-9
  let cycles = floor(dv) + 5
  let tend = 0.5e-9 + cycles*tper
  tran 2p $&tend 0 5p
  let vh = v(half)[0]
  let tsample = 0.5e-9 + (cycles - 0.1)*tper
  let tfrom = 0.5e-9 + (cycles - 2)*tper
  meas tran up_at find v(upper) at=$&tsample
  meas tran dn_at find v(under) at=$&tsample
  meas tran en_at find v(pd_en) at=$&tsample
  meas tran up_max max v(upper) from=$&tfrom to=$&tsample
  meas tran up_min min v(upper) from=$&tfrom to=$&tsample
  meas tran dn_max max v(under) from=$&tfrom to=$&tsample
  meas tran dn_min min v(under) from=$&tfrom to=$&tsample
  meas tran en_max max v(pd_en) from=$&tfrom to=$&tsample
  meas tran en_min min v(pd_en) from=$&tfrom to=$&tsample
  let upper_on = up_at gt vh
  let under_on = dn_at gt vh
  let window_on = en_at gt vh
  let decoded = upper_on + under_on + window_on
  let region = upper_on - under_on

  * EXPECTED REGION
  * A flop whose sample lies within 0.03T of a CLK0 edge may read either level. The point is judged only
  * when every such reading gives the same region.
  let ph2 = 2*dv/8 - floor(2*dv/8)
  let ph3 = 3*dv/8 - floor(3*dv/8)
  let ph4 = 4*dv/8 - floor(4*dv/8)
  let ph6 = 6*dv/8 - floor(6*dv/8)
  let near2 = min(abs(ph2 - du), min(ph2, 1 - ph2)) le 0.03
  let near3 = min(abs(ph3 - du), min(ph3, 1 - ph3)) le 0.03
  let near4 = min(abs(ph4 - du), min(ph4, 1 - ph4)) le 0.03
  let near6 = min(abs(ph6 - du), min(ph6, 1 - ph6)) le 0.03
  let lowest = 9
  let highest = -9
  foreach b2 0 1
    foreach b3 0 1
      foreach b4 0 1
        foreach b6 0 1
          let e2 = (1 - near2)*(ph2 lt du) + near2*$b2
          let e3 = (1 - near3)*(ph3 lt du) + near3*$b3
          let e4 = (1 - near4)*(ph4 lt du) + near4*$b4
          let e6 = (1 - near6)*(ph6 lt du) + near6*$b6
          let expect_upper = ((1 - e2) + e2*(1 - e4)*e6 + e4*(1 - e3)) gt 0
          let expect_under = e2*e3*e4*e6
          let expected = expect_upper - expect_under
          let lowest = min(lowest, expected)
          let highest = max(highest, expected)
        end
      end
    end
  end
  let judged = lowest eq highest
  if judged
    if region ne lowest
      let count = $mismatches + 1
      set mismatches = "$&count"
    end
  end
  if decoded ne 1
    let count = $overlaps + 1
    set overlaps = "$&count"
  end
  let steady = (up_max - up_min lt vh) * (dn_max - dn_min lt vh) * (en_max - en_min lt vh)
  if steady eq 0
    let count = $glitches + 1
    set glitches = "$&count"
  end
  let shown = judged*lowest + (1 - judged)*9
  echo "region_d{$dp}_duty{$duty} = $&region"
  echo "expected_region_d{$dp}_duty{$duty} = $&shown"
  echo "decoded_d{$dp}_duty{$duty}_count = $&decoded"

  * FORCING PULSE
  * A forced region must give one pulse a cycle as long as the CLK0 high time.
  if region ne 0
    let tpulse = 0.5e-9 + (cycles - 2.2)*tper
    meas tran clk0_high trig v(obs0) val=$&vh rise=1 td=$&tpulse targ v(obs0) val=$&vh fall=1 td=$&tpulse
    if region > 0
      meas tran force_width trig v(force_up) val=$&vh rise=1 td=$&tpulse targ v(force_up) val=$&vh fall=1 td=$&tpulse
    else
      meas tran force_width trig v(force_dn) val=$&vh rise=1 td=$&tpulse targ v(force_dn) val=$&vh fall=1 td=$&tpulse
    end
    let width_ps = force_width*1e12
    let high_ps = clk0_high*1e12
    echo "force_width_d{$dp}_duty{$duty}_ps = $&width_ps"
    echo "clk0_high_d{$dp}_duty{$duty}_ps = $&high_ps"
    if abs(width_ps - high_ps) > 0.1*high_ps
      let count = $short_pulses + 1
      set short_pulses = "$&count"
    end
  end
  let count = $points + 1
  set points = "$&count"
end
echo "region_points_count = $points"
echo "region_mismatch_count = $mismatches"
echo "region_overlap_count = $overlaps"
echo "region_unsteady_count = $glitches"
echo "force_width_error_count = $short_pulses"
if $mismatches + $overlaps + $short_pulses > 0
  quit 1
end
.endc
.end
