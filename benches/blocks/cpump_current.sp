cpump current by code, window, charge per cycle, leakage and power

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddlock0 vddlock0 0 {vdd}
vddlock3 vddlock3 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmid_src vmid_ideal 0 1.0
rmid vmid_ideal vmid 2k
vlow low 0 0

* CURRENT SWEEP PUMPS
* One pump is held in UP and one in DN, and both share the swept vctrl.
vctrl sweep 0 1.0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vsenseup sweep ctrlup 0
xup vdd 0 nbias vdd low low vdd code0 code1 code2 low vmid ctrlup cpump
vsensedn sweep ctrldn 0
xdn vdd 0 nbias low vdd vdd low code0 code1 code2 low vmid ctrldn cpump

* LOCKED PUMPS
* Equal UP and DN pulses of 150 ps at 800 MHz, with vctrl held at 1.0 V.
vup upsrc 0 pulse(0 {vdd} 1n 40p 40p 110p 1.25n)
vupb upbsrc 0 pulse({vdd} 0 1n 40p 40p 110p 1.25n)
vdn dnsrc 0 pulse(0 {vdd} 1n 40p 40p 110p 1.25n)
vdnb dnbsrc 0 pulse({vdd} 0 1n 40p 40p 110p 1.25n)
rup upsrc upl 50
rupb upbsrc upbl 50
rdn dnsrc dnl 50
rdnb dnbsrc dnbl 50
vhold hold 0 1.0
vsense0 hold ctrl0 0
xlock0 vddlock0 0 nbias upl upbl dnl dnbl low low low low vmid ctrl0 cpump
vsense3 hold ctrl3 0
xlock3 vddlock3 0 nbias upl upbl dnl dnbl vdd vdd low low vmid ctrl3 cpump

.control
set num_threads=1
op
let vh = 2*v(half)
set vdd_v = $&vh
let leak_pa = -i(vsense0)*1e12
echo "leak_vctrl_1v0_pa = $&leak_pa"
alter vhold dc = 0.8
op
let leak_pa = -i(vsense0)*1e12
echo "leak_vctrl_0v8_pa = $&leak_pa"
alter vhold dc = 1.25
op
let leak_pa = -i(vsense0)*1e12
echo "leak_vctrl_1v25_pa = $&leak_pa"
alter vhold dc = 1.0

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $vdd_v*($code - 2*floor($code/2))
  let bit1 = $vdd_v*(floor($code/2) - 2*floor($code/4))
  let bit2 = $vdd_v*floor($code/4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  dc vctrl 0.4 1.6 0.01
  let vc = v(sweep)
  let inom = 40e-6*($code+1)
  let iup = -i(vsenseup)
  let idn = i(vsensedn)
  let eup = abs(iup/inom-1)
  let edn = abs(idn/inom-1)
  let emut = abs(iup/idn-1)
  let err = eup
  let err = err + (edn-err)*(edn gt err)
  let err = err + (emut-err)*(emut gt err)
  let ok5 = err lt 0.05
  let ok10 = err lt 0.1
  let lo5 = vecmin(vc + (1-ok5)*10)
  let hi5 = vecmax(vc - (1-ok5)*10)
  let lo10 = vecmin(vc + (1-ok10)*10)
  let hi10 = vecmax(vc - (1-ok10)*10)
  let at1 = 60
  let iup_ua = iup[at1]*1e6
  let idn_ua = idn[at1]*1e6
  echo "code$code iup_1v0_ua = $&iup_ua idn_1v0_ua = $&idn_ua"
  echo "code$code window5_lo_v = $&lo5 window5_hi_v = $&hi5"
  echo "code$code window10_lo_v = $&lo10 window10_hi_v = $&hi10"
end

tran 2p 8.5n
meas tran q0 integ i(vsense0) from=6.875n to=8.125n
meas tran q3 integ i(vsense3) from=6.875n to=8.125n
meas tran ilock0 avg i(vddlock0) from=6.875n to=8.125n
meas tran ilock3 avg i(vddlock3) from=6.875n to=8.125n
if ilock0 >= 0 or ilock3 >= 0
  echo "supply measure failed"
  quit 1
end
let q0_fc = -q0*1e15
let q3_fc = -q3*1e15
let drift0_uv = -q0/1p*1e6
let drift3_uv = -q3/1p*1e6
let pwr0_mw = -ilock0*$vdd_v*1e3
let pwr3_mw = -ilock3*$vdd_v*1e3
echo "qnet_code0_fc = $&q0_fc"
echo "qnet_code3_fc = $&q3_fc"
echo "drift_code0_uv = $&drift0_uv"
echo "drift_code3_uv = $&drift3_uv"
echo "power_code0_mw = $&pwr0_mw"
echo "power_code3_mw = $&pwr3_mw"
.endc
.end
