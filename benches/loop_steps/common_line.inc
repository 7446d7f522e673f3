* TRANSISTOR DELAY PATH ON A BENCH SUPPLY
vvreg vreg 0 1.5
ibias vdd nbias 10u
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
vsel sel_fast 0 {vdd}
xinbuf vdd 0 ref_in ref refb inbuf
xline vreg 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuf vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf
cl0 clk0 0 20f
cl1 clk1 0 20f
cl2 clk2 0 20f
cl3 clk3 0 20f
cl4 clk4 0 20f
cl5 clk5 0 20f
cl6 clk6 0 20f
cl7 clk7 0 20f
cl8 clk8 0 20f
cobs0 obs0 0 19f
cobs8 obs8 0 19f
cobs4 obs4 0 8f
