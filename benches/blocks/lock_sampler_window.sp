lock_sampler window, late flags and tap loads
.param period=1.25n
.param dratio=1.0
.param offset=0
.param duty=0.5
.param tedge=35p
.param tstart=0.5n
.param tclear=2.2n
.param upper_at=100n
.param r_source=1k
.param r_link=1e9
.param r_edge=1e9
.param r_park=1

vhalf half 0 {vdd/2}
vdd vdd 0 {vdd}
vdd_aflc vdd_aflc 0 {vdd}
vdd_sampler vdd_sampler 0 {vdd}
vdd_edge vdd_edge 0 {vdd}
ven en 0 {vdd}
vkick kick 0 0
vclr clr 0 pwl(0 {vdd} {tclear} {vdd} {tclear+50p} 0 9.5n 0 9.55n {vdd})

* TAP DRIVE
* Ideal observer outputs: obsN rises N*D/8 after obs0, obs8 moved by offset on top.
* Replace this block by dline_pair and phase_buf to drive the bench from the real line.
vref ref_src 0 pulse(0 {vdd} {tstart-0.3n} {tedge} {tedge} {duty*period-tedge} {period})
vobs0 obs0_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {duty*period-tedge} {period})
vobs1 obs1_src 0 pulse(0 {vdd} {tstart+1*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs2 obs2_src 0 pulse(0 {vdd} {tstart+2*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs3 obs3_src 0 pulse(0 {vdd} {tstart+3*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs4 obs4_src 0 pulse(0 {vdd} {tstart+4*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs6 obs6_src 0 pulse(0 {vdd} {tstart+6*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs8 obs8_src 0 pulse(0 {vdd} {tstart+8*dratio*period/8+offset} {tedge} {tedge} {duty*period-tedge} {period})
rref ref_src ref 50
robs0 obs0_src obs0 50
robs1 obs1_src obs1 50
robs2 obs2_src obs2 50
robs3 obs3_src obs3 50
robs4 obs4_src obs4 50
robs6 obs6_src obs6 50
robs8 obs8_src obs8 50

* DEVICES UNDER TEST
* upper reaches the sampler through a bench source so that late3 can be set on purpose, or from the aflc
* for the late3 threshold.
xaflc vdd_aflc 0 ref obs0 obs2 obs3 obs4 obs6 q3 en kick force_up force_dn upper_aflc under_aflc pd_en aflc
xsampler vdd_sampler 0 obs0 obs1 obs3 obs8 upper clr in_win q3 late7 late3 lock_sampler
vupper upper_src 0 pwl(0 0 {upper_at} 0 {upper_at+50p} {vdd} {upper_at+0.6n} {vdd} {upper_at+0.65n} 0)
rupper upper_src upper {r_source}
rlink upper_aflc upper {r_link}
cupper upper 0 4f

* EDGE MONITOR ON OBS8
* edge_div loads obs8 as in dll_core, so that the tap load figures compare what the pfd sees. It is connected
* for the last run only and held at ground before, because it doubles the time of every run.
redge obs8 edge_in {r_edge}
rpark edge_in 0 {r_park}
xedge vdd_edge 0 edge_in vdd_edge edge_clk edge_div
cedge_clk edge_clk 0 10f

* PFD AND LOGIC LOADS
cforce_up force_up 0 4f
cforce_dn force_dn 0 4f
cpd_en pd_en 0 3f
cin_win in_win 0 3f
clate7 late7 0 3f
clate3 late3 0 3f

.control
set num_threads=1
set fails = 0

* window edges by bisection on the obs8 offset
foreach side 1 -1
  set inside = 0
  let bound = 150e-12*$side
  set outside = "$&bound"
  foreach step 1 2 3 4 5 6 7 8 9
    let trial = ($inside + $outside)/2
    set trial = "$&trial"
    alterparam offset = $trial
    reset
    tran 2p 6.5n 0 5p
    let vh = v(half)[0]
    meas tran win_at find v(in_win) at=6.4n
    if win_at > vh
      set inside = $trial
    else
      set outside = $trial
    end
  end
  let edge_ps = abs($inside + $outside)/2*1e12
  if $side > 0
    set w_late = "$&edge_ps"
  else
    set w_early = "$&edge_ps"
  end
end
alterparam offset = 0
let w_late_ps = $w_late
let w_early_ps = $w_early
let w_ps = (w_late_ps + w_early_ps)/2
let w_skew_ps = w_late_ps - w_early_ps
echo "w_late_ps = $&w_late_ps"
echo "w_early_ps = $&w_early_ps"
echo "w_ps = $&w_ps"
echo "w_skew_ps = $&w_skew_ps"
if w_ps < 20
  set fails = 1
end

* late7 threshold in D/T by bisection, clr released at tclear and raised again at 9.5 ns
set early = 1.0
set late = 1.3
foreach step 1 2 3 4 5 6 7 8 9
  let trial = ($early + $late)/2
  set trial = "$&trial"
  alterparam dratio = $trial
  reset
  tran 2p 10n 0 5p
  let vh = v(half)[0]
  meas tran late7_at find v(late7) at=9.4n
  meas tran late7_clear find v(late7) at=9.95n
  if late7_at > vh
    set late = $trial
    if late7_clear > vh
      set fails = 1
    end
  else
    set early = $trial
  end
end
let late7_threshold_ratio = ($early + $late)/2
let late7_error_ps = (late7_threshold_ratio - 8/7)*1.25e-9*1e12
echo "late7_threshold_ratio = $&late7_threshold_ratio"
echo "late7_threshold_error_ps = $&late7_error_ps"

* late3 threshold in D/T by bisection, upper taken from the aflc
alterparam r_source = 1e9
alterparam r_link = 1
set early = 1.2
set late = 1.5
foreach step 1 2 3 4 5 6 7 8 9
  let trial = ($early + $late)/2
  set trial = "$&trial"
  alterparam dratio = $trial
  reset
  tran 2p 10n 0 5p
  let vh = v(half)[0]
  meas tran late3_at find v(late3) at=9.4n
  if late3_at > vh
    set late = $trial
  else
    set early = $trial
  end
end
let late3_threshold_ratio = ($early + $late)/2
let late3_error_ps = (late3_threshold_ratio - 4/3)*1.25e-9*1e12
echo "late3_threshold_ratio = $&late3_threshold_ratio"
echo "late3_threshold_error_ps = $&late3_error_ps"
alterparam r_source = 1k
alterparam r_link = 1e9

* late3 set by one upper pulse, kept, then cleared, all at D = T
alterparam r_edge = 1
alterparam r_park = 1e9
alterparam dratio = 1.0
alterparam upper_at = 4n
reset
tran 2p 10n 0 5p
let vh = v(half)[0]
meas tran late3_before find v(late3) at=3.9n
meas tran late3_held find v(late3) at=9.4n
meas tran late3_clear find v(late3) at=9.95n
meas tran late7_lock find v(late7) at=9.4n
let late3_set = (late3_before lt vh)*(late3_held gt vh)*(late3_clear lt vh)
echo "late3_set_clear_ok = $&late3_set"
if late3_set < 1
  set fails = 1
end
if late7_lock > vh
  set fails = 1
end

* power in lock at D = T, 800 MHz
meas tran i_aflc avg i(vdd_aflc) from=5.5n to=9.25n
meas tran i_sampler avg i(vdd_sampler) from=5.5n to=9.25n
let power_aflc_uw = -i_aflc*2*vh*1e6
let power_sampler_uw = -i_sampler*2*vh*1e6
echo "power_aflc_uw = $&power_aflc_uw"
echo "power_sampler_uw = $&power_sampler_uw"

* tap loads from the charge of one rising edge at D = T
meas tran q_obs0 integ i(vobs0) from=7.95n to=8.35n
meas tran q_obs8 integ i(vobs8) from=7.95n to=8.35n
let load_obs0_ff = -q_obs0/(2*vh)*1e15
let load_obs8_ff = -q_obs8/(2*vh)*1e15
let load_mismatch_ff = load_obs8_ff - load_obs0_ff
echo "load_obs0_ff = $&load_obs0_ff"
echo "load_obs8_ff = $&load_obs8_ff"
echo "load_mismatch_ff = $&load_mismatch_ff"

echo "sampler_fails_count = $fails"
if $fails > 0
  quit 1
end
.endc
.end
