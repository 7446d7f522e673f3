edge_div on obs8 of the line, live and dead
.param period=1.25n
.param sel=1
.param vctrl_set=1.0
.param trelease=5n

vhalf half 0 {vdd/2}
vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}
vvreg vreg 0 1.5
ibias vreg nbias 10u
XMBIAS nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvctrl vctrl 0 {vctrl_set}
vsel sel_src 0 {sel*vdd}
rsel sel_src sel_fast 1k
vrstb rstb_src 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
rrstb rstb_src rstb 1k

* REFERENCE FROM THE PAD
vref ref_src 0 pulse(0 {vdd} 0.2n 40p 40p {period/2-40p} {period})
rref ref_src ref_in 50

* DELAY PATH
xinbuf vdd 0 ref_in ref refb inbuf
cdivider ref 0 20f
xline vreg 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuffers vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf

* TAP LOADS
* obs8 carries the pfd and lock_sampler inputs besides the divider.
cclk0 clk0 0 20f
cclk1 clk1 0 20f
cclk2 clk2 0 20f
cclk3 clk3 0 20f
cclk4 clk4 0 20f
cclk5 clk5 0 20f
cclk6 clk6 0 20f
cclk7 clk7 0 20f
cclk8 clk8 0 20f
cobs0 obs0 0 15f
cobs1 obs1 0 15f
cobs2 obs2 0 15f
cobs3 obs3 0 15f
cobs4 obs4 0 15f
cobs5 obs5 0 15f
cobs6 obs6 0 15f
cobs7 obs7 0 15f
cobs8 obs8 0 12f

* DEVICE UNDER TEST
xedge vdd_div 0 obs8 rstb edge_clk edge_div
csync edge_clk 0 10f

.control
set num_threads=1
set fails = 0
foreach case 1 0
  alterparam sel = $case
  alterparam vctrl_set = $case
  reset
  let from = 5.05e-9
  let to = from + (40 + 12*$case)*1.25e-9
  tran 2p $&to 0 5p
  let vh = v(half)[0]
  let count = length(time)
  let after = time[1,count-1] ge from
  let obs8_high = v(obs8) gt vh
  let edge_high = v(edge_clk) gt vh
  let obs8_rises = (obs8_high[1,count-1] - obs8_high[0,count-2]) gt 0.5
  let edge_steps = abs(edge_high[1,count-1] - edge_high[0,count-2]) gt 0.5
  let obs8_edges = floor(mean(obs8_rises*after)*length(obs8_rises) + 0.5)
  let toggles = floor(mean(edge_steps*after)*length(edge_steps) + 0.5)
  if $case = 1

    * LIVE LINE
    * Three toggles come within 52 cycles of the reset release. The first and third have the same direction,
    * so the obs8 edges and the time between them are counted free of the divider's lag, which reaches a
    * period at ss.
    echo "live_obs8_edges_count = $&obs8_edges"
    echo "live_edge_clk_toggles_count = $&toggles"
    if toggles < 3
      set fails = 1
    else
      meas tran toggle1 when v(edge_clk)=$&vh cross=1 td=$&from
      meas tran toggle3 when v(edge_clk)=$&vh cross=3 td=$&from
      let between = time[1,count-1] ge toggle1
      let before = time[1,count-1] lt toggle3
      let edges_between = floor(mean(obs8_rises*between*before)*length(obs8_rises) + 0.5)
      let toggles_128 = 2*128/edges_between
      let spacing = (toggle3 - toggle1)/(2*1.25e-9)
      meas tran i_div avg i(vdd_div) from=$&toggle1 to=$&toggle3
      let power_uw = -i_div*vh*2*1e6
      let per_toggle = edges_between/2
      echo "live_obs8_edges_per_toggle = $&per_toggle"
      echo "live_toggles_in_128_cycles = $&toggles_128"
      echo "live_toggle_spacing_periods = $&spacing"
      echo "live_power_800mhz_uw = $&power_uw"
      if edges_between ne 32
        set fails = 1
      end
    end
  else

    * DEAD LINE
    echo "dead_obs8_edges_count = $&obs8_edges"
    echo "dead_edge_clk_toggles_count = $&toggles"
    if toggles ne floor(obs8_edges/16)
      set fails = 1
    end
  end
end
echo "edge_div_fails_count = $fails"
if $fails > 0
  quit 1
end
.endc
.end
