ldo set point, headroom and power after enable
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
vbiasen biasen 0 {vdd}
xbias vdd 0 biasen vref nbias pbias bias

* SUPPLY TROUGH
* At 16 us the ldo supply drops by the 50 mV ripple amplitude and the load steps to the full line current.
vsup sup 0 pwl(0 {vdd} 16u {vdd} 16.2u {vdd-0.05})
ven en 0 pwl(0 0 1u 0 1.05u {vdd})
xldo sup 0 en vref nbias vreg ldo
* The line draws nothing until the regulator is up.
iload vreg 0 pwl(0 0 6u 0 7u 0.75m 16u 0.75m 16.2u 1.5m)

.control
set num_threads=1
tran 10n 26u
let vh = v(half)[0]
meas tran vreg_end find v(vreg) at=15.9u
meas tran vref_end find v(vref) at=15.9u
meas tran isup avg i(vsup) from=15u to=15.9u
meas tran trough_vreg find v(vreg) at=25.9u
meas tran trough_sup find v(sup) at=25.9u
meas tran t_on when v(vreg)=1.45 cross=1
let vreg_mv = vreg_end*1000
let vref_mv = vref_end*1000
let headroom_mv = (2*vh - vreg_end)*1000
let own_power_uw = (-isup - 0.75m)*2*vh*1e6
let trough_vreg_mv = trough_vreg*1000
let trough_headroom_mv = (trough_sup - trough_vreg)*1000
let start_ns = (t_on - 1u)*1e9
if t_on < 1u
  let start_ns = 99999
end
echo "vreg_mv = $&vreg_mv"
echo "vref_mv = $&vref_mv"
echo "headroom_mv = $&headroom_mv"
echo "own_power_uw = $&own_power_uw"
echo "trough_vreg_mv = $&trough_vreg_mv"
echo "trough_headroom_mv = $&trough_headroom_mv"
echo "start_ns = $&start_ns"
.endc
.end
