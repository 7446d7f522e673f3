ldo vreg ripple for 50 mV of 20 MHz on vdd at 0.75 mA
vsup sup 0 dc {vdd} sin({vdd} 0.05 20meg 6u)
vbiasen biasen 0 {vdd}
xbias sup 0 biasen vref nbias pbias bias
ven en 0 pwl(0 0 1u 0 1.05u {vdd})
xldo sup 0 en vref nbias vreg ldo
iload vreg 0 pwl(0 0 3u 0 4u 0.75m)

* The bias shares the rippled supply, as on the chip, so vref and nbias carry their share of the ripple.
.control
set num_threads=1
option method=trap
tran 0.5n 7u 0 0.5n
meas tran vreg_max max v(vreg) from=6.5u to=7u
meas tran vreg_min min v(vreg) from=6.5u to=7u
meas tran vreg_mean avg v(vreg) from=6.5u to=7u
meas tran sup_min min v(sup) from=6.5u to=7u
meas tran vref_max max v(vref) from=6.5u to=7u
meas tran vref_min min v(vref) from=6.5u to=7u
let ripple_pp_mv = (vreg_max - vreg_min)*1000
let rejection_db = 20*log10(0.1/(vreg_max - vreg_min))
let ripple_headroom_mv = (sup_min - vreg_mean)*1000
let vref_ripple_pp_mv = (vref_max - vref_min)*1000
echo "ripple_pp_mv = $&ripple_pp_mv"
echo "rejection_db = $&rejection_db"
echo "ripple_headroom_mv = $&ripple_headroom_mv"
echo "vref_ripple_pp_mv = $&vref_ripple_pp_mv"
.endc
.end
