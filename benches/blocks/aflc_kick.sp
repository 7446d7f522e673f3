aflc kick one-shot and its watchdog at D = T
.param period=1.25n
.param dratio=1.0
.param duty=0.5
.param tedge=35p
.param tstart=0.5n
.param obs3_cycles=1000

vhalf half 0 {vdd/2}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vclr clr 0 0
vkick kick_src 0 pwl(0 0 5.1n 0 5.15n {vdd} 15.1n {vdd} 15.15n 0 25.1n 0 25.15n {vdd} 35.1n {vdd} 35.15n 0)
rkick kick_src kick 1k

* TAP DRIVE
* Ideal observer outputs: obsN rises N*D/8 after obs0. obs3 can be stopped after
* obs3_cycles edges to stand for a line slowed to a halt by the kick.
* Replace this block by dline_pair and phase_buf to drive the bench from the real line.
vref ref_src 0 pulse(0 {vdd} {tstart-0.3n} {tedge} {tedge} {duty*period-tedge} {period})
vobs0 obs0_src 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {duty*period-tedge} {period})
vobs1 obs1_src 0 pulse(0 {vdd} {tstart+1*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs2 obs2_src 0 pulse(0 {vdd} {tstart+2*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period})
vobs3 obs3_src 0 pulse(0 {vdd} {tstart+3*dratio*period/8} {tedge} {tedge} {duty*period-tedge} {period} {obs3_cycles})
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
set fails = 0
let target_ps = 7/8*1.25e-9*1e12

* normal kick, ended by obs3
tran 2p 40n 0 5p
let vh = v(half)[0]
let above = v(force_dn) gt vh
let count = length(above)
let steps = above[1,count-1] - above[0,count-2]
let kick_pulses = mean(steps gt 0.5)*length(steps)
meas tran start1 when v(force_dn)=vh rise=1
meas tran end1 when v(force_dn)=vh fall=1
meas tran start2 when v(force_dn)=vh rise=2
meas tran end2 when v(force_dn)=vh fall=2
meas tran edge4 when v(obs4)=vh rise=1 td=5.15n
meas tran edge3 when v(obs3)=vh rise=1 td=edge4
meas tran pd_en_kick min v(pd_en) from=5.2n to=15n
let kick_width_ps = (end1 - start1)*1e12
let kick_width2_ps = (end2 - start2)*1e12
let kick_width_error_ps = kick_width_ps - target_ps
let kick_start_delay_ps = (start1 - edge4)*1e12
let kick_end_delay_ps = (end1 - edge3)*1e12
echo "kick_pulses_count = $&kick_pulses"
echo "kick_width_ps = $&kick_width_ps"
echo "kick_width2_ps = $&kick_width2_ps"
echo "kick_width_error_ps = $&kick_width_error_ps"
echo "kick_start_delay_ps = $&kick_start_delay_ps"
echo "kick_end_delay_ps = $&kick_end_delay_ps"
if kick_pulses ne 2
  set fails = 1
end
if abs(kick_width_error_ps) > 60
  set fails = 1
end
if pd_en_kick > vh
  set fails = 1
end

* obs3 stops before the first kick starts, so only the watchdog can end the pulses
alterparam obs3_cycles = 5
reset
tran 2p 40n 0 5p
let vh = v(half)[0]
let above = v(force_dn) gt vh
let count = length(above)
let steps = above[1,count-1] - above[0,count-2]
let watchdog_pulses = mean(steps gt 0.5)*length(steps)
meas tran wstart1 when v(force_dn)=vh rise=1
meas tran wend1 when v(force_dn)=vh fall=1
let watchdog_width_ps = (wend1 - wstart1)*1e12
let watchdog_width_periods = watchdog_width_ps/1250
echo "watchdog_pulses_count = $&watchdog_pulses"
echo "watchdog_width_ps = $&watchdog_width_ps"
echo "watchdog_width_periods = $&watchdog_width_periods"
if watchdog_pulses ne 2
  set fails = 1
end
if watchdog_width_periods > 2
  set fails = 1
end

echo "kick_fails_count = $fails"
if $fails > 0
  quit 1
end
.endc
.end
