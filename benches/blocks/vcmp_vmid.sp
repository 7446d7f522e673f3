vcmp vmid settling onto the loop capacitor
vsup sup 0 {vdd}
vcore core 0 {vdd}
ven en 0 {vdd}
vctl vctrl 0 1.0
xbias sup 0 en vref nbias pbias bias
xvcmp core 0 vref nbias vctrl vmid cmp_hi cmp_lo vcmp
chiload cmp_hi 0 5f
cloload cmp_lo 0 5f

* RESET SWITCH STAND-IN
* The loop capacitor is held at vstart until 200 ns, then joins vmid through 2 kohm.
vstart start 0 0
vclose close 0 pwl(0 0 200n 0 200.05n 1)
vopen open 0 pwl(0 1 200n 1 200.05n 0)
sreset vmid loop close 0 swreset
shold loop start open 0 swhold
cloop loop 0 1p
.model swreset sw vt=0.5 vh=0 ron=2k roff=1e12
.model swhold sw vt=0.5 vh=0 ron=10 roff=1e12

.control
set num_threads=1
let failures = 0

* FROM 0 V
tran 0.05n 400n 0 0.05n
let settle_from_0v_ns = 999
let err = abs(v(loop)-v(xvcmp.mid))
let points = length(err)
let index = points - 1
while index > 0
  if err[index] > 0.01
    break
  end
  let index = index - 1
end
if index < points - 1
  let settle_from_0v_ns = (time[index] - 200e-9)*1e9
else
  let failures = failures + 1
end
let final_error_from_0v_mv = (v(loop)[points-1]-v(xvcmp.mid)[points-1])*1000
meas tran vmid_before find v(vmid) at=190n
meas tran tap_before find v(xvcmp.mid) at=190n
let vmid_before_mv = (vmid_before-tap_before)*1000
echo "vmid_offset_before_switch_mv = $&vmid_before_mv"
echo "settle_from_0v_ns = $&settle_from_0v_ns"
echo "final_error_from_0v_mv = $&final_error_from_0v_mv"

* FROM 1.5 V
alter vstart dc = 1.5
tran 0.05n 400n 0 0.05n
let settle_from_1v5_ns = 999
let err = abs(v(loop)-v(xvcmp.mid))
let points = length(err)
let index = points - 1
while index > 0
  if err[index] > 0.01
    break
  end
  let index = index - 1
end
if index < points - 1
  let settle_from_1v5_ns = (time[index] - 200e-9)*1e9
else
  let failures = failures + 1
end
let final_error_from_1v5_mv = (v(loop)[points-1]-v(xvcmp.mid)[points-1])*1000
echo "settle_from_1v5_ns = $&settle_from_1v5_ns"
echo "final_error_from_1v5_mv = $&final_error_from_1v5_mv"

echo "measure_failures = $&failures"
if failures > 0
  quit 1
end
.endc
.end
