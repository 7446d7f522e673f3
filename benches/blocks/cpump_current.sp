cpump current by code over vctrl, window where UP and DN match, leakage and hold under rst

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmid_src vmid_ideal 0 1.0
rmid vmid_ideal vmid 2k
vlow low 0 0
vhigh high 0 {vdd}

* CURRENT SWEEP PUMPS
* One pump is held in UP and one in DN, and both share the swept vctrl. With the dump follower's gain most DC points
* need gmin stepping (about a second each), so the sweep takes 40 mV steps.
vctrl sweep 0 1.0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vsenseup sweep ctrlup 0
xup vdd 0 nbias high low low high code0 code1 code2 low vmid ctrlup cpump
vsensedn sweep ctrldn 0
xdn vdd 0 nbias low high high low code0 code1 code2 low vmid ctrldn cpump

* IDLE AND HELD PUMPS
* The idle pump has both currents on the dump. The held pump forces UP at code 7 under rst and must sit at vmid.
vidle idle 0 1.0
vsenseidle idle ctrlidle 0
xidle vdd 0 nbias low high low high low low low low vmid ctrlidle cpump
xheld vdd 0 nbias high low low high high high high high vmid ctrlheld cpump

.control
set num_threads=1
op
let vh = 2*v(half)
set vdd_v = $&vh
let held_mv = (v(ctrlheld) - v(vmid))*1e3
echo "held_offset_mv = $&held_mv"
alter vidle dc = 0.8
op
let leak_pa = -i(vsenseidle)*1e12
echo "leak_vctrl_0v8_pa = $&leak_pa"
alter vidle dc = 1.0
op
let leak_pa = -i(vsenseidle)*1e12
echo "leak_vctrl_1v0_pa = $&leak_pa"
alter vidle dc = 1.25
op
let leak_pa = -i(vsenseidle)*1e12
echo "leak_vctrl_1v25_pa = $&leak_pa"

* SWEEP BY CODE
* The judged range runs from a kick's depth below V_lo (0.44 V) to V_hi plus 20 mV (1.28 V).
set worst_all = 0
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $vdd_v*($code - 2*floor($code/2))
  let bit1 = $vdd_v*(floor($code/2) - 2*floor($code/4))
  let bit2 = $vdd_v*floor($code/4)
  alter vcode0 dc = $&bit0
  alter vcode1 dc = $&bit1
  alter vcode2 dc = $&bit2
  dc vctrl 0.40 1.40 0.04
  let vc = v(sweep)
  let iup = -i(vsenseup)
  let idn = i(vsensedn)
  let inside = (vc ge 0.439) * (vc le 1.281)
  if vecmin(idn + (1-inside)) <= 0 or vecmin(iup + (1-inside)) <= 0
    echo "sweep at code $code lost its current"
    quit 1
  end
  let mis = abs(iup/(idn + 1e-12) - 1)
  let worst_pct = vecmax(mis*inside)*100
  let ok = mis lt 0.05
  let lo5 = vecmin(vc + (1-ok)*10)
  let hi5 = vecmax(vc - (1-ok)*10)
  let iup_ua = iup[15]*1e6
  let idn_ua = idn[15]*1e6
  let idn_lo_ua = idn[1]*1e6
  echo "code$code iup_1v0_ua = $&iup_ua idn_1v0_ua = $&idn_ua idn_0v44_ua = $&idn_lo_ua"
  echo "code$code mismatch_worst_pct = $&worst_pct"
  echo "code$code window5_lo_v = $&lo5 window5_hi_v = $&hi5"
  if worst_pct > $worst_all
    set worst_all = "$&worst_pct"
  end
end
echo "mismatch_worst_pct = $worst_all"
.endc
.end
