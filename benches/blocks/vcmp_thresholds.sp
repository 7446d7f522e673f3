vcmp thresholds, hysteresis and power
vsup sup 0 {vdd}
vcore core 0 {vdd}
ven en 0 {vdd}
vhalf half 0 {vdd/2}
xbias sup 0 en vref nbias pbias bias
xvcmp core 0 vref nbias vctrl vmid cmp_hi cmp_lo vcmp

* VCTRL RAMPS
* Ramps of 5 mV/us through each threshold, up then down, far slower than the comparators.
vctl vctrl ripple pwl(0 1.0 1u 1.0 2u 1.15 42u 1.35 82u 1.15 83u 0.9 123u 0.7 163u 0.9 164u 1.0)
vripple ripple 0 sin(0 0 800meg)

* LOADS
chiload cmp_hi 0 5f
cloload cmp_lo 0 5f
cvmidload vmid 0 20f

.control
set num_threads=1
let failures = 0

* LADDER AND POWER
op
let vref_mv = v(vref)*1000
let vlo_mv = v(xvcmp.vlo)*1000
let vmid_tap_mv = v(xvcmp.mid)*1000
let vhi_mv = v(xvcmp.vhi)*1000
let vmid_out_mv = v(vmid)*1000
let vmid_offset_mv = (v(vmid)-v(xvcmp.mid))*1000
let power_uw = -i(vcore)*v(core)*1e6
echo "vref_mv = $&vref_mv"
echo "vlo_mv = $&vlo_mv"
echo "vmid_tap_mv = $&vmid_tap_mv"
echo "vhi_mv = $&vhi_mv"
echo "vmid_out_mv = $&vmid_out_mv"
echo "vmid_offset_mv = $&vmid_offset_mv"
echo "power_uw = $&power_uw"

* RAMPS AT THE CORNER SUPPLY
tran 2n 164u 0 20n
let half = v(core)[0]/2
let hi_trip = 99
meas tran hi_trip find v(vctrl) when v(cmp_hi)=half rise=1
if hi_trip > 90
  let failures = failures + 1
end
let hi_release = 99
meas tran hi_release find v(vctrl) when v(cmp_hi)=half fall=1
if hi_release > 90
  let failures = failures + 1
end
let lo_trip = 99
meas tran lo_trip find v(vctrl) when v(cmp_lo)=half rise=1
if lo_trip > 90
  let failures = failures + 1
end
let lo_release = 99
meas tran lo_release find v(vctrl) when v(cmp_lo)=half fall=1
if lo_release > 90
  let failures = failures + 1
end
let cmp_hi_trip_mv = hi_trip*1000
let cmp_hi_release_mv = hi_release*1000
let cmp_hi_hysteresis_mv = (hi_trip-hi_release)*1000
let cmp_lo_trip_mv = lo_trip*1000
let cmp_lo_release_mv = lo_release*1000
let cmp_lo_hysteresis_mv = (lo_release-lo_trip)*1000
echo "cmp_hi_trip_mv = $&cmp_hi_trip_mv"
echo "cmp_hi_release_mv = $&cmp_hi_release_mv"
echo "cmp_hi_hysteresis_mv = $&cmp_hi_hysteresis_mv"
echo "cmp_lo_trip_mv = $&cmp_lo_trip_mv"
echo "cmp_lo_release_mv = $&cmp_lo_release_mv"
echo "cmp_lo_hysteresis_mv = $&cmp_lo_hysteresis_mv"

* RIPPLE AT THE TRIP POINT
* vctrl rises to 1 mV under the high trip point and parks there with 4 mV of 800 MHz ripple, and cmp_hi must stay
* low. The rise starts at 1.0 V, because an operating point taken inside the hysteresis may find the comparator set.
let park = hi_trip - 0.001
alter @vctl[pwl] = [ 0 1.0 50n 1.0 100n $&park 1 $&park ]
alter @vripple[sin] = [ 0 0.004 800e6 ]
tran 10p 300n 0 20p
let half = v(core)[0]/2
meas tran hi_low_max max v(cmp_hi) from=150n to=300n
meas tran hi_low_min min v(cmp_hi) from=150n to=300n
let cmp_hi_parked_high = hi_low_max gt half
echo "cmp_hi_parked_high = $&cmp_hi_parked_high"
let cmp_hi_ripple_swing_mv = (hi_low_max-hi_low_min)*1000
echo "cmp_hi_ripple_swing_mv = $&cmp_hi_ripple_swing_mv"
alter @vripple[sin] = [ 0 0 800e6 ]
alter @vctl[pwl] = [ 0 1.0 1u 1.0 2u 1.15 42u 1.35 82u 1.15 83u 0.9 123u 0.7 163u 0.9 164u 1.0 ]

* SUPPLY AT 1.71 V
alter vsup dc = 1.71
alter vcore dc = 1.71
alter ven dc = 1.71
tran 2n 164u 0 20n
let half = v(core)[0]/2
let hi_trip = 99
meas tran hi_trip find v(vctrl) when v(cmp_hi)=half rise=1
if hi_trip > 90
  let failures = failures + 1
end
let hi_release = 99
meas tran hi_release find v(vctrl) when v(cmp_hi)=half fall=1
if hi_release > 90
  let failures = failures + 1
end
let lo_trip = 99
meas tran lo_trip find v(vctrl) when v(cmp_lo)=half rise=1
if lo_trip > 90
  let failures = failures + 1
end
let lo_release = 99
meas tran lo_release find v(vctrl) when v(cmp_lo)=half fall=1
if lo_release > 90
  let failures = failures + 1
end
let vlo_1v71_mv = v(xvcmp.vlo)[0]*1000
let vhi_1v71_mv = v(xvcmp.vhi)[0]*1000
let cmp_hi_trip_1v71_mv = hi_trip*1000
let cmp_hi_release_1v71_mv = hi_release*1000
let cmp_hi_hysteresis_1v71_mv = (hi_trip-hi_release)*1000
let cmp_lo_trip_1v71_mv = lo_trip*1000
let cmp_lo_release_1v71_mv = lo_release*1000
let cmp_lo_hysteresis_1v71_mv = (lo_release-lo_trip)*1000
echo "vlo_1v71_mv = $&vlo_1v71_mv"
echo "vhi_1v71_mv = $&vhi_1v71_mv"
echo "cmp_hi_trip_1v71_mv = $&cmp_hi_trip_1v71_mv"
echo "cmp_hi_release_1v71_mv = $&cmp_hi_release_1v71_mv"
echo "cmp_hi_hysteresis_1v71_mv = $&cmp_hi_hysteresis_1v71_mv"
echo "cmp_lo_trip_1v71_mv = $&cmp_lo_trip_1v71_mv"
echo "cmp_lo_release_1v71_mv = $&cmp_lo_release_1v71_mv"
echo "cmp_lo_hysteresis_1v71_mv = $&cmp_lo_hysteresis_1v71_mv"

* SUPPLY AT 1.89 V
alter vsup dc = 1.89
alter vcore dc = 1.89
alter ven dc = 1.89
tran 2n 164u 0 20n
let half = v(core)[0]/2
let hi_trip = 99
meas tran hi_trip find v(vctrl) when v(cmp_hi)=half rise=1
if hi_trip > 90
  let failures = failures + 1
end
let hi_release = 99
meas tran hi_release find v(vctrl) when v(cmp_hi)=half fall=1
if hi_release > 90
  let failures = failures + 1
end
let lo_trip = 99
meas tran lo_trip find v(vctrl) when v(cmp_lo)=half rise=1
if lo_trip > 90
  let failures = failures + 1
end
let lo_release = 99
meas tran lo_release find v(vctrl) when v(cmp_lo)=half fall=1
if lo_release > 90
  let failures = failures + 1
end
let vlo_1v89_mv = v(xvcmp.vlo)[0]*1000
let vhi_1v89_mv = v(xvcmp.vhi)[0]*1000
let cmp_hi_trip_1v89_mv = hi_trip*1000
let cmp_hi_release_1v89_mv = hi_release*1000
let cmp_hi_hysteresis_1v89_mv = (hi_trip-hi_release)*1000
let cmp_lo_trip_1v89_mv = lo_trip*1000
let cmp_lo_release_1v89_mv = lo_release*1000
let cmp_lo_hysteresis_1v89_mv = (lo_release-lo_trip)*1000
echo "vlo_1v89_mv = $&vlo_1v89_mv"
echo "vhi_1v89_mv = $&vhi_1v89_mv"
echo "cmp_hi_trip_1v89_mv = $&cmp_hi_trip_1v89_mv"
echo "cmp_hi_release_1v89_mv = $&cmp_hi_release_1v89_mv"
echo "cmp_hi_hysteresis_1v89_mv = $&cmp_hi_hysteresis_1v89_mv"
echo "cmp_lo_trip_1v89_mv = $&cmp_lo_trip_1v89_mv"
echo "cmp_lo_release_1v89_mv = $&cmp_lo_release_1v89_mv"
echo "cmp_lo_hysteresis_1v89_mv = $&cmp_lo_hysteresis_1v89_mv"

echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
