pfd and cpump together: vctrl slope for a known clock offset at 800 MHz

.param period=1.25n start=0.2n offset_ps=50
.param delay={period+offset_ps*1p}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
ibias vdd nbias 10u
xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmid_src vmid_ideal 0 1.0
rmid vmid_ideal vmid 2k
vlow low 0 0

* CLOCKS AND CONTROLS
* rst holds vctrl at vmid until 1.5 ns, and the PFD is armed from 2 ns.
vref refsrc 0 pulse(0 {vdd} {start} 40p 40p {period/2-40p} {period})
vfb fbsrc 0 pulse(0 {vdd} {start+delay} 40p 40p {period/2-40p} {period})
vclk4 clk4src 0 pulse(0 {vdd} {start+delay/2} 40p 40p {period/2-40p} {period})
rref refsrc ref 50
rfb fbsrc fb 50
rclk4 clk4src clk4 50
ven en 0 pwl(0 0 2n 0 2.05n {vdd})
vrst rst 0 pwl(0 {vdd} 1.5n {vdd} 1.55n 0)

* LOOP
xpfd vdd 0 ref fb clk4 en low low up upb dn dnb pfd
xpump vdd 0 nbias up upb dn dnb low low low rst vmid vctrl cpump

.control
set num_threads=1
op
let vh = v(half)
set vth = $&vh
set bad = 0
foreach offset 50 -50 0
  alterparam offset_ps = $offset
  reset
  tran 2p 12n
  meas tran vstart find v(vctrl) at=1.8n
  meas tran va find v(vctrl) at=6.45n
  meas tran vb find v(vctrl) at=11.45n
  let start_mv = vstart*1e3
  let slope_mv = (vb - va)/4*1e3
  echo "offset_ps = $offset vctrl_after_reset_mv = $&start_mv slope_mv_per_cycle = $&slope_mv"
  if $offset > 0 and slope_mv < 0
    let count = $bad + 1
    set bad = "$&count"
  end
  if $offset < 0 and slope_mv > 0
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
