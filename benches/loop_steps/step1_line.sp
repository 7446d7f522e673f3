loop step 1: transistor delay path, behavioural pfd and pump, 800 MHz

.param period=1.25n
.param icp=120u
.param vstart=0.85

vdd vdd 0 {vdd}
vsrc ref_src 0 pulse(0 {vdd} 0 40p 40p {period/2-40p} {period})
rsrc ref_src ref_in 50

.include benches/loop_steps/common_line.inc

* PFD
aref [clk0] [dclk0] bridge_in
afb [clk8] [dclk8] bridge_in
ahigh high tie_high
alow low tie_low
aup high dclk0 low rst upq upqb flop
adn high dclk8 low rst dnq dnqb flop
aboth [upq dnq] rst reset_gate
aout [upq dnq] [up dn] bridge_out
.model bridge_in adc_bridge(in_low=0.85 in_high=0.95 rise_delay=1p fall_delay=1p)
.model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)
.model tie_high d_pullup
.model tie_low d_pulldown
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model reset_gate d_and(rise_delay=100p fall_delay=20p)

* PUMP
bpump 0 vctrl i = icp*(v(up)-v(dn))
cloop vctrl 0 1p
.ic v(vctrl)={vstart}

.include benches/loop_steps/measure.inc
.end
