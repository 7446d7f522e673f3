ldo vreg ripple for 50 mV of 20 MHz on vdd at 0.75 mA
vdd vdd 0 {vdd}
vbiasen biasen 0 {vdd}
xbias vdd 0 biasen vref nbias pbias bias
vsup sup 0 dc {vdd} sin({vdd} 0.05 20meg 16u)
ven en 0 pwl(0 0 1u 0 1.05u {vdd})
xldo sup 0 en vref nbias vreg ldo
iload vreg 0 pwl(0 0 6u 0 7u 0.75m)

.control
set num_threads=1
tran 0.5n 17u
meas tran vreg_max max v(vreg) from=16.5u to=17u
meas tran vreg_min min v(vreg) from=16.5u to=17u
meas tran vreg_mean avg v(vreg) from=16.5u to=17u
meas tran sup_min min v(sup) from=16.5u to=17u
let ripple_pp_mv = (vreg_max - vreg_min)*1000
let rejection_db = 20*log10(0.1/(vreg_max - vreg_min))
let ripple_headroom_mv = (sup_min - vreg_mean)*1000
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "rejection_db = $&rejection_db"
echo "ripple_headroom_mv = $&ripple_headroom_mv"
.endc
.end
