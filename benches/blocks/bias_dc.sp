bias operating point and supply dependence
vdd vdd 0 {vdd}
vsup sup 0 {vdd}
ven en 0 {vdd}
xbias sup 0 en vref nbias pbias bias

* UNIT USERS
* One nbias and one pbias mirror read the unit currents at mid-rail drains.
vnd nd 0 0.9
XMnuser nd nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpd pd 0 0.9
XMpuser pd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
cload vref 0 50f

.control
set num_threads=1
op
let vref_mv = v(vref)*1000
let nbias_ua = -i(vnd)*1e6
let pbias_ua = i(vpd)*1e6
let power_uw = -i(vsup)*v(sup)*1e6
let vdd_now = v(sup)
echo "vref_mv = $&vref_mv"
echo "nbias_ua = $&nbias_ua"
echo "pbias_ua = $&pbias_ua"
echo "power_uw = $&power_uw"

dc vsup 1.71 1.89 0.01
let vlow = vref[0]
let vhigh = vref[18]
let vref_line_mv = (vhigh - vlow)*1000
echo "vref_line_mv = $&vref_line_mv"
.endc
.end
