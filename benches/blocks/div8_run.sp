div8 division, reset and power
.param period=1.25n
.param trelease=6.3n

vhalf half 0 {vdd/2}
vper per 0 {period*1e9}
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}

* REFERENCE AND RESET
vin in_src 0 pulse(0 {vdd} 0.2n 35p 35p {period/2-35p} {period})
rin in_src in 50
vrstb rstb 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})

xdiv vdd_div 0 in rstb clk_div div8

* LOGIC CLOCK LOAD
cclk clk_div 0 20f

.control
set num_threads=1
let fails = 0
let runs = 0
foreach per 1.25n 1.0n
  alterparam period = $per
  reset
  let t8 = 8*$per
  tran 2p 110n 0 5p
  let vh = v(half)[0]
  let tper = v(per)[0]*1e-9
  meas tran held max v(clk_div) from=0.5n to=6.3n
  meas tran r1 when v(clk_div)=vh rise=1
  meas tran r2 when v(clk_div)=vh rise=2
  meas tran r6 when v(clk_div)=vh rise=6
  meas tran f5 when v(clk_div)=vh fall=5
  meas tran i_avg avg i(vdd_div) from=r2 to=r6
  meas tran rin1 when v(in)=vh rise=1 td=6.35n
  let mhz = 1e-6/tper
  let period_ratio = (r6-r2)/(4*tper)
  let duty_pct = 100*(f5-r2-(r6-r2)/4*3)/((r6-r2)/4)
  let power_uw = -i_avg*vh*2*1e6
  let first_edge_ps = (r1-rin1)*1e12
  let held_mv = held*1e3
  if runs = 0
    echo "held_in_reset_mv = $&held_mv"
    echo "first_edge_after_release_ps = $&first_edge_ps"
    echo "division_800mhz = $&period_ratio"
    echo "duty_800mhz_pct = $&duty_pct"
    echo "power_800mhz_uw = $&power_uw"
  else
    echo "division_1000mhz = $&period_ratio"
    echo "duty_1000mhz_pct = $&duty_pct"
    echo "power_1000mhz_uw = $&power_uw"
  end
  if abs(period_ratio - 8) > 0.01
    let fails = fails + 1
  end
  let runs = runs + 1
end
if held_mv > 100
  let fails = fails + 1
end
echo "div8_fails_count = $&fails"
if fails > 0
  quit 1
end
.endc
.end
