bias start-up from a supply ramp and from enable
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* RAMP CASE
* Enable is tied to the ramping supply.
vramp ramp 0 pwl(0 0 1u {vdd})
xramp ramp 0 ramp vref_ramp nbias_ramp pbias_ramp bias
XMnramp ramp nbias_ramp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpramp 0 pbias_ramp ramp ramp sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cramp vref_ramp 0 50f

* ENABLE CASE
ven en 0 pwl(0 0 2u 0 2.05u {vdd} 6u {vdd} 6.05u 0)
xen vdd 0 en vref_en nbias_en pbias_en bias
XMnen vdd nbias_en 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpen 0 pbias_en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cen vref_en 0 50f

.control
set num_threads=1
tran 5n 8u
let vh = v(half)[0]
let vfinal = vref_en[0]
meas tran vref_ramp_end find v(vref_ramp) at=4u
meas tran vref_en_end find v(vref_en) at=5.9u
meas tran vref_off find v(vref_en) at=7.9u
meas tran nbias_off find v(nbias_en) at=7.9u
meas tran pbias_off find v(pbias_en) at=7.9u
* Settled means within 2 % of the final vref.
let ramp_level = vref_ramp_end * 0.98
let en_level = vref_en_end * 0.98
meas tran t_ramp when v(vref_ramp)=ramp_level cross=1
meas tran t_en when v(vref_en)=en_level cross=1 from=2u
let ramp_settle_ns = (t_ramp)*1e9
let en_settle_ns = (t_en - 2u)*1e9
let vref_ramp_mv = vref_ramp_end*1000
let vref_en_mv = vref_en_end*1000
let vref_off_mv = vref_off*1000
let nbias_off_mv = nbias_off*1000
let pbias_off_drop_mv = (2*vh - pbias_off)*1000
if (t_ramp < 0) or (t_en < 2u)
  let ramp_settle_ns = 99999
  let en_settle_ns = 99999
end
echo "vref_ramp_mv = $&vref_ramp_mv"
echo "vref_en_mv = $&vref_en_mv"
echo "ramp_settle_ns = $&ramp_settle_ns"
echo "en_settle_ns = $&en_settle_ns"
echo "vref_off_mv = $&vref_off_mv"
echo "nbias_off_mv = $&nbias_off_mv"
echo "pbias_off_drop_mv = $&pbias_off_drop_mv"
.endc
.end
