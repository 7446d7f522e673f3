# dline_pair: the line delay lags vctrl by about 2 ns

The specification's loop needs the line delay to settle within 10 % of a vctrl step in 1.25 ns, one reference
period at 800 MHz. The lag comes from the starving gate nodes. pstarve carries 22 starving PMOS gates (two rails,
eleven stages) plus the coupling pairs, about 300 fF with the overlap capacitance, and its only conductance is the
P replica. In the first revision the N replica was fed by a copy of pstarve, so nstarve waited behind that pole
and the step response was S-shaped.

We made three attempts, each measured with a 50 mV step at the fast line's 800 MHz lock point at tt, vreg ideal
at 1.5 V, as the time until the delay of an edge stays within 10 % of the change (scratch decks):

| attempt | change | settling to 10 % | fast line current at 800 MHz |
|---|---|---|---|
| 1 | P replica at 0.4 of one starving PMOS, N replica copied from pstarve | 4.2 ns | 817 uA |
| 2 | P replica at 0.63 of one starving PMOS, same copy | 3.2 ns | 866 uA |
| 3 | P replica at 0.63, N replica on its own control branch | 2.2 ns | 890 uA |

The third is in the cell. On the regulator the `lines` bench reads 2.0 to 3.0 ns (`*_lag_ns`, fitted time
constant 1.0 to 1.7 ns in `*_lag_tau_ns`). The goal is missed. Each further halving of the lag needs about twice
the replica current again, about 100 uA more, because the starving devices cannot shrink without raising the
unstarved delay that the range needs (dline-unstarved-floor). The model carries the measured lag.
