.subckt dll_core vdd vss ref_in bias_en ldo_en aflc_en sel_fast code0 code1 code2 rst kick clr rstb
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk_div cmp_hi cmp_lo in_win late7 late3 upper under edge_clk

* REFERENCES AND SUPPLY
xbias vdd vss bias_en vref nbias pbias bias
xldo vdd vss ldo_en vref nbias vreg ldo
xinbuf vdd vss ref_in ref refb inbuf

* DELAY PATH
xline vreg vss ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuf vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf

* LOOP
xpfd vdd vss obs0 obs8 obs4 pd_en force_up force_dn up upb dn dnb pfd
xpump vdd vss nbias up upb dn dnb code0 code1 code2 rst vmid vctrl cpump
xaflc vdd vss ref obs0 obs2 obs3 obs4 obs6 q3 aflc_en kick force_up force_dn upper under pd_en aflc
xlock vdd vss obs0 obs1 obs3 obs8 upper clr in_win q3 late7 late3 lock_sampler
xcmp vdd vss vref nbias vctrl vmid cmp_hi cmp_lo vcmp
xdiv vdd vss ref rstb clk_div div8
xedge vdd vss obs8 rstb edge_clk edge_div

* WIRES BETWEEN BLOCKS
* The taps run from the line to the buffers, about 40 um each, and must stay equal.
cw_t0 t0 vss 4f
cw_t1 t1 vss 4f
cw_t2 t2 vss 4f
cw_t3 t3 vss 4f
cw_t4 t4 vss 4f
cw_t5 t5 vss 4f
cw_t6 t6 vss 4f
cw_t7 t7 vss 4f
cw_t8 t8 vss 4f
cw_obs0 obs0 vss 6f
cw_obs8 obs8 vss 6f
cw_edge_clk edge_clk vss 10f
cw_obs1 obs1 vss 4f
cw_obs2 obs2 vss 4f
cw_obs3 obs3 vss 4f
cw_obs4 obs4 vss 4f
cw_obs6 obs6 vss 4f
cw_vctrl vctrl vss 3f
cw_ref ref vss 5f
cw_refb refb vss 3f
.ends dll_core
