pfd transfer, reset pulse, input load, arming and power at 800 MHz

.param period=1.25n start=0.2n offset_ps=0
.param delay={period+offset_ps*1p}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddpfd vddpfd 0 {vdd}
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

* DEVICE UNDER TEST
xpfd vddpfd 0 ref fb clk4 en low low up upb dn dnb pfd

* PUMP LOAD
vhold hold 0 1.0
vsense hold ctrl 0
xpump vdd 0 nbias up upb dn dnb low low low low vmid ctrl cpump

.control
set num_threads=1
op
let vh = v(half)
set vth = $&vh
set bad = 0
foreach offset -200 -100 -50 -20 -10 -5 -2 0 2 5 10 20 50 100 200
  alterparam offset_ps = $offset
  reset
  tran 2p 10n
  meas tran uprise when v(up)=$vth td=7.4n rise=1
  meas tran upfall when v(up)=$vth td=$&uprise fall=1
  meas tran dnrise when v(dn)=$vth td=7.4n rise=1
  meas tran dnfall when v(dn)=$vth td=$&dnrise fall=1
  let upw = upfall - uprise
  let dnw = dnfall - dnrise
  meas tran q integ i(vsense) from=7.45n to=8.7n
  let up_ps = upw*1e12
  let dn_ps = dnw*1e12
  let diff_ps = up_ps - dn_ps
  let q_fc = -q*1e15
  echo "offset_ps = $offset up_ps = $&up_ps dn_ps = $&dn_ps diff_ps = $&diff_ps qpump_fc = $&q_fc"
  if up_ps > 0 and dn_ps > 0
    let sign = (diff_ps gt 0) - (diff_ps lt 0)
    if $offset > 0 and sign < 1
      let count = $bad + 1
      set bad = "$&count"
    end
    if $offset < 0 and sign > -1
      let count = $bad + 1
      set bad = "$&count"
    end
  else
    let count = $bad + 1
    set bad = "$&count"
  end
  if $offset = 0
    meas tran upbfall when v(upb)=$vth td=7.4n fall=1
    meas tran upbrise when v(upb)=$vth td=$&upbfall rise=1
    meas tran dnbfall when v(dnb)=$vth td=7.4n fall=1
    meas tran dnbrise when v(dnb)=$vth td=$&dnbfall rise=1
    meas tran qref integ i(vref) from=7.42n to=7.8n
    meas tran qfb integ i(vfb) from=7.42n to=7.8n
    meas tran ipfd avg i(vddpfd) from=7.45n to=8.7n
    meas tran firstup when v(up)=$vth rise=1
    meas tran firstdn when v(dn)=$vth rise=1
    let skew_up_rise_ps = (upbfall - uprise)*1e12
    let skew_up_fall_ps = (upbrise - upfall)*1e12
    let skew_dn_rise_ps = (dnbfall - dnrise)*1e12
    let skew_dn_fall_ps = (dnbrise - dnfall)*1e12
    let cin_ref_ff = -qref/(2*$vth)*1e15
    let cin_fb_ff = -qfb/(2*$vth)*1e15
    let power_mw = -ipfd*2*$vth*1e3
    let first_up_ns = firstup*1e9
    let first_dn_ns = firstdn*1e9
    echo "reset_pulse_ps = $&up_ps"
    echo "mismatch_zero_offset_ps = $&diff_ps"
    echo "skew_up_rise_ps = $&skew_up_rise_ps skew_up_fall_ps = $&skew_up_fall_ps"
    echo "skew_dn_rise_ps = $&skew_dn_rise_ps skew_dn_fall_ps = $&skew_dn_fall_ps"
    echo "cin_ref_ff = $&cin_ref_ff cin_fb_ff = $&cin_fb_ff"
    echo "power_mw = $&power_mw"
    echo "first_up_ns = $&first_up_ns first_dn_ns = $&first_dn_ns"
  end
end

* ARMING AT LINE DELAYS OF 0.4T AND 1.6T
foreach offset -750 750
  alterparam offset_ps = $offset
  reset
  tran 2p 10n
  meas tran uprise when v(up)=$vth td=7.4n rise=1
  meas tran upfall when v(up)=$vth td=$&uprise fall=1
  meas tran dnrise when v(dn)=$vth td=7.4n rise=1
  meas tran dnfall when v(dn)=$vth td=$&dnrise fall=1
  let upw = upfall - uprise
  let dnw = dnfall - dnrise
  meas tran firstup when v(up)=$vth rise=1
  meas tran firstdn when v(dn)=$vth rise=1
  let up_ps = upw*1e12
  let dn_ps = dnw*1e12
  let first_up_ns = firstup*1e9
  let first_dn_ns = firstdn*1e9
  echo "armed_offset_ps = $offset up_ps = $&up_ps dn_ps = $&dn_ps first_up_ns = $&first_up_ns first_dn_ns = $&first_dn_ns"
  if $offset < 0 and up_ps > dn_ps
    let count = $bad + 1
    set bad = "$&count"
  end
  if $offset > 0 and dn_ps > up_ps
    let count = $bad + 1
    set bad = "$&count"
  end
end

echo "failed_points = $bad"
if $bad > 0
  quit 1
end
.endc
.end
