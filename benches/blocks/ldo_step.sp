ldo load step 0.3 to 1.2 mA
vdd vdd 0 {vdd}
vbiasen biasen 0 {vdd}
xbias vdd 0 biasen vref nbias pbias bias
ven en 0 pwl(0 0 1u 0 1.05u {vdd})
xldo vdd 0 en vref nbias vreg ldo
iload vreg 0 pwl(0 0 6u 0 7u 0.3m 16u 0.3m 16.01u 1.2m 26u 1.2m 26.01u 0.3m)

.control
set num_threads=1
tran 5n 36u
meas tran v_before find v(vreg) at=15.9u
meas tran v_low min v(vreg) from=16u to=26u
meas tran v_high_end find v(vreg) at=25.9u
meas tran v_peak max v(vreg) from=26u to=36u
meas tran v_end find v(vreg) at=35.9u
let undershoot_mv = (v_before - v_low)*1000
let overshoot_mv = (v_peak - v_end)*1000
let load_reg_mv = (v_before - v_high_end)*1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "load_reg_mv = $&load_reg_mv"
.endc
.end
