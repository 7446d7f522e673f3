pfd and cpump with vctrl held: charge per cycle around zero offset, static phase error of the pair, power in lock at 800 MHz

.param period=1.25n start=0.2n offset_ps=0
.param delay={period+offset_ps*1p}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddpump vddpump 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmid vmid 0 1.0
vlow low 0 0

* CLOCKS
* fb is CLK8 of the previous reference edge and clk4 sits halfway along the line.
vref refsrc 0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
vfb fbsrc 0 pulse(0 {vdd} {start+delay} 40p 40p {period/2-40p} {period})
vclk4 clk4src 0 pulse(0 {vdd} {start+delay/2} 40p 40p {period/2-40p} {period})
rref refsrc ref 50
rfb fbsrc fb 50
rclk4 clk4src clk4 50
ven en 0 pwl(0 0 2n 0 2.05n {vdd})

* PFD AND PUMP
* vctrl is held by a source, so the charge per cycle is measured at a fixed control voltage.
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
xpfd vdd 0 ref fb clk4 en low low up upb dn dnb pfd
vhold hold 0 1.0
vsense hold ctrl 0
xpump vddpump 0 nbias up upb dn dnb code0 code1 code2 low vmid ctrl cpump

.control
set num_threads=1
op
let vh = 2*v(half)
set vdd_v = $&vh
set worst = 0

* ZERO-CHARGE OFFSET
* Two offsets of -10 and +10 ps bracket the point where UP and DN charge cancel, which is where the loop settles.
foreach code 0 7
  set bits = 0
  if $code > 0
    set bits = $vdd_v
  end
  foreach level 0.78 1.00 1.26
    alterparam offset_ps = -10
    reset
    alter vhold dc = $level
    alter vcode0 dc = $bits
    alter vcode1 dc = $bits
    alter vcode2 dc = $bits
    tran 2p 9.95n
    meas tran qminus integ i(vsense) from=6.2n to=9.95n
    meas tran iminus avg i(vddpump) from=6.2n to=9.95n
    set qm = "$&qminus"
    set im = "$&iminus"
    alterparam offset_ps = 10
    reset
    alter vhold dc = $level
    alter vcode0 dc = $bits
    alter vcode1 dc = $bits
    alter vcode2 dc = $bits
    tran 2p 9.95n
    meas tran qplus integ i(vsense) from=6.2n to=9.95n
    meas tran iplus avg i(vddpump) from=6.2n to=9.95n
    let qm = $qm
    let im = $im
    if qplus >= qm
      echo "charge does not follow the offset at code $code, vctrl $level"
      quit 1
    end
    let slope = (qm - qplus)/3/20
    let static_ps = (qm + qplus)/3/2/slope
    let slope_ac = slope*1e18
    let pwr_mw = -(im + iplus)/2*$vdd_v*1e3
    echo "code$code vctrl $level static_ps = $&static_ps charge_per_ps_ac = $&slope_ac power_mw = $&pwr_mw"
    let mag = abs(static_ps)
    if mag > $worst
      set worst = "$&mag"
    end
  end
end
echo "static_worst_ps = $worst"
.endc
.end
