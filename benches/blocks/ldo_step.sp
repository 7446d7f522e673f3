ldo load steps of a line switch and of a line that starts passing edges again
vdd vdd 0 {vdd}
vbiasen biasen 0 {vdd}
xbias vdd 0 biasen vref nbias pbias bias
ven en 0 pwl(0 0 1u 0 1.05u {vdd})
xldo vdd 0 en vref nbias vreg ldo

* LINE LOAD
* The line's idle current is 50 uA and it draws 1.05 mA switching at 800 MHz (fast line at V_hi, tt). A line
* switch moves the current by 0.3 mA. Every edge takes 1.25 ns, one reference period, which is as fast as
* the first edge running down a line can raise its current.
iline vreg 0 pwl(0 0 4u 0 5u 50u 10u 50u 10.00125u 1.05m 11.5u 1.05m 11.50125u 0.75m
+ 13u 0.75m 13.00125u 1.05m 14.5u 1.05m 14.50125u 50u)

.control
set num_threads=1
option method=trap
tran 0.2n 16u 0 0.5n

* RESUME, 50 uA TO 1.05 mA
meas tran before_resume avg v(vreg) from=9.9u to=10u
meas tran low_resume min v(vreg) from=10u to=11.4u
let window = (time ge 10u) * (time le 11.4u)
let at_low = (v(vreg) le low_resume + 1u) * window
let t_low_resume = vecmin(time * at_low + (1 - at_low))
let outside = abs(v(vreg) - before_resume) gt 5m
let last_out = vecmax(time * outside * window)
let resume_settle_ns = (last_out - 10u) * (last_out gt 0) * 1e9
let resume_dip_mv = (before_resume - low_resume) * 1000
let after = (time gt t_low_resume) * window
let inside = abs(v(vreg) - before_resume) lt (before_resume - low_resume) / 2.718
let candidate = time * inside * after + (1 - inside * after)
let recovery_tau_ns = (vecmin(candidate) - t_low_resume) * 1e9

* LINE SWITCH, 0.3 mA DOWN AND UP
meas tran before_down avg v(vreg) from=11.4u to=11.5u
meas tran high_down max v(vreg) from=11.5u to=12.9u
let window = (time ge 11.5u) * (time le 12.9u)
let outside = abs(v(vreg) - before_down) gt 5m
let last_down = vecmax(time * outside * window)
meas tran before_up avg v(vreg) from=12.9u to=13u
meas tran low_up min v(vreg) from=13u to=14.4u
let window = (time ge 13u) * (time le 14.4u)
let outside = abs(v(vreg) - before_up) gt 5m
let last_up = vecmax(time * outside * window)
let switch_dip_mv = max((high_down - before_down), (before_up - low_up)) * 1000
let switch_settle_ns = abs(max((last_down - 11.5u) * (last_down gt 0), (last_up - 13u) * (last_up gt 0))) * 1e9

* LINE LOSES ITS EDGES
meas tran before_loss avg v(vreg) from=14.4u to=14.5u
meas tran high_loss max v(vreg) from=14.5u to=15.9u
let window = (time ge 14.5u) * (time le 15.9u)
let outside = abs(v(vreg) - before_loss) gt 5m
let last_loss = vecmax(time * outside * window)
let loss_peak_mv = (high_loss - before_loss) * 1000
let loss_settle_ns = (last_loss - 14.5u) * (last_loss gt 0) * 1e9

let vreg_idle_mv = before_resume * 1000
let vreg_full_mv = before_down * 1000
echo "resume_dip_mv = $&resume_dip_mv"
echo "resume_settle_ns = $&resume_settle_ns"
echo "recovery_tau_ns = $&recovery_tau_ns"
echo "switch_dip_mv = $&switch_dip_mv"
echo "switch_settle_ns = $&switch_settle_ns"
echo "loss_peak_mv = $&loss_peak_mv"
echo "loss_settle_ns = $&loss_settle_ns"
echo "vreg_idle_mv = $&vreg_idle_mv"
echo "vreg_full_mv = $&vreg_full_mv"
.endc
.end
