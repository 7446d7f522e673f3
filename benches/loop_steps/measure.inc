.control
set num_threads=1
option method=trap
tran 1p 125n 0 25p
meas tran e_first trig v(clk0) val=0.9 rise=2 targ v(clk8) val=0.9 rise=1
meas tran e_last trig v(clk0) val=0.9 rise=100 targ v(clk8) val=0.9 rise=99
meas tran e_hold_max max v(vctrl) from=80n to=125n
meas tran e_hold_min min v(vctrl) from=80n to=125n
let e_first_ps = e_first*1e12
let e_last_ps = e_last*1e12
let vctrl_hold_swing_mv = (e_hold_max-e_hold_min)*1e3
echo "e_first_ps = $&e_first_ps"
echo "e_last_ps = $&e_last_ps"
echo "vctrl_hold_swing_mv = $&vctrl_hold_swing_mv"
.endc
