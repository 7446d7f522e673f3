# div8 power

The first divider used 2x devices in every TSPC stage and drew 60 uW at 800 MHz at tt on `div8_run`, against 50 uW. Most of it is the first stage, which sees every reference edge. Every device except the series pfets of the sampling stage and the output pfet is now minimum size, which gives 45 uW at tt and 42 uW at ss_125C_1v71 with the 20 fF logic clock load included, still dividing by exactly 8 at 1 GHz.

The bench needs a 5 ps limit on the time step. With the default limit ngspice stopped with "timestep too small" at the first clk_div edge after reset.
