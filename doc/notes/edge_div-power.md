# edge_div power

The first edge monitor divider was five of div8's toggle stages in a ripple chain. On a standalone run at
800 MHz and tt it drew 39 uW against 30 uW. The first stage alone took 18 uW, and each later stage about half
the one before, so the chain costs about twice its first stage whatever the sizes.

- Every device at minimum width gave 36 uW. The energy is in the stage nodes and the wires, not in the
  device sizes.
- Driving the next stage's clock from the hold node, without the output inverter of each stage, gave 28.5 uW.
  The hold node is driven whenever the clock is high and only floats while the clock is low, so it serves as a
  clock for the next stage. The slower edges cost nothing measurable.
- Wider hold drivers in the first stage, to sharpen the next stage's clock, raised the power to 29.6 and
  32 uW.

We kept the second form. edge_div now has its own toggle stage, so div8 is unchanged, and edge_clk is one
inverter from the last hold node, low in reset as before. `edge_div_run`, driven from obs8 of the line, gives
28.4 uW at tt, 26.4 uW at ss_125C_1v71 and 30.5 uW at ff_n40C_1v89, with exactly 16 obs8 edges between
toggles at every corner.

Removing the reset devices of the first stage would save another 0.7 uW, but we kept the reset on every stage so
that the count starts at zero.

Note that the toggle lags its obs8 edge by 0.8 ns at tt and 1.1 ns at ss, because the edge ripples through five
stages. The logic only counts toggles, so the lag does not matter, but a bench that pairs toggles with edges must
compare toggles of the same direction.
