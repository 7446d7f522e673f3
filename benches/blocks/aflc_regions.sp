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
* Replace this block by dline_pair and phase_buf to drive the bench from the real line.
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
cpd_en pd_en 0 3f
cin_win in_win 0 3f

.control
set num_threads=1
set mismatches = 0
set overlaps = 0
set glitches = 0
set points = 0
foreach duty 45 55
  foreach dp 50 60 70 80 90 100 110 120 125 140 150 160 175 185 195 203 210 220 250 280 300 330 350 370 390
    let dv = $dp/100
    let du = $duty/100
    alterparam dratio = $&dv
    alterparam duty = $&du
    reset
    let tper = 1.25e-9
    let cycles = floor(dv) + 8
    let tend = 0.5e-9 + cycles*tper
    tran 2p $&tend 0 5p
    let vh = v(half)[0]
    let tsample = 0.5e-9 + (cycles - 0.1)*tper
    let tfrom = 0.5e-9 + (cycles - 3)*tper
    meas tran up_at find v(upper) at=$&tsample
    meas tran dn_at find v(xaflc.under) at=$&tsample
    meas tran en_at find v(pd_en) at=$&tsample
    meas tran up_max max v(upper) from=$&tfrom to=$&tsample
    meas tran up_min min v(upper) from=$&tfrom to=$&tsample
    meas tran dn_max max v(xaflc.under) from=$&tfrom to=$&tsample
    meas tran dn_min min v(xaflc.under) from=$&tfrom to=$&tsample
    meas tran en_max max v(pd_en) from=$&tfrom to=$&tsample
    meas tran en_min min v(pd_en) from=$&tfrom to=$&tsample
    let upper_on = up_at gt vh
    let under_on = dn_at gt vh
    let window_on = en_at gt vh
    let region = upper_on - under_on

    let ph2 = 2*dv/8 - floor(2*dv/8)
    let ph3 = 3*dv/8 - floor(3*dv/8)
    let ph4 = 4*dv/8 - floor(4*dv/8)
    let ph6 = 6*dv/8 - floor(6*dv/8)
    let e2 = ph2 lt du
    let e3 = ph3 lt du
    let e4 = ph4 lt du
    let e6 = ph6 lt du
    let expect_upper = ((1 - e2) + e2*(1 - e4)*e6 + e4*(1 - e3)) gt 0
    let expect_under = e2*e3*e4*e6
    let expected = expect_upper - expect_under
    let margin2 = min(abs(ph2 - du), min(ph2, 1 - ph2))
    let margin3 = min(abs(ph3 - du), min(ph3, 1 - ph3))
    let margin4 = min(abs(ph4 - du), min(ph4, 1 - ph4))
    let margin6 = min(abs(ph6 - du), min(ph6, 1 - ph6))
    let margin = min(min(margin2, margin3), min(margin4, margin6))
    if margin > 0.03
      if region ne expected
        let count = $mismatches + 1
        set mismatches = "$&count"
      end
    end
    if upper_on + under_on + window_on ne 1
      let count = $overlaps + 1
      set overlaps = "$&count"
    end
    let steady = (up_max - up_min lt vh) * (dn_max - dn_min lt vh) * (en_max - en_min lt vh)
    if steady eq 0
      let count = $glitches + 1
      set glitches = "$&count"
    end
    echo "region_d{$dp}_duty{$duty} = $&region"
    echo "expected_region_d{$dp}_duty{$duty} = $&expected"

    let tpulse = 0.5e-9 + (cycles - 2.2)*tper
    let width_ps = 0
    if region ne 0
      if region > 0
        meas tran force_width trig v(force_up) val=$&vh rise=1 td=$&tpulse targ v(force_up) val=$&vh fall=1 td=$&tpulse
      else
        meas tran force_width trig v(force_dn) val=$&vh rise=1 td=$&tpulse targ v(force_dn) val=$&vh fall=1 td=$&tpulse
      end
      let width_ps = force_width*1e12
      if width_ps < 100
        let count = $mismatches + 1
        set mismatches = "$&count"
      end
    end
    echo "force_width_d{$dp}_duty{$duty}_ps = $&width_ps"
    let count = $points + 1
    set points = "$&count"
  end
end
echo "region_points_count = $points"
echo "region_mismatch_count = $mismatches"
echo "region_overlap_count = $overlaps"
echo "region_unsteady_count = $glitches"
if $mismatches + $overlaps > 0
  quit 1
end
.endc
.end
