# dline_pair: rise and fall of a rail inverter differ by up to 16 % over the corners

A rail inverter rises through its PMOS and starving PMOS and falls through its NMOS and starving NMOS. How the two
compare depends on the thresholds of the standard PMOS and NMOS, which move apart with temperature: at 10 uA/um the
standard PMOS needs 0.88 V at tt, 0.79 V at ss (125 C) and 0.92 V at ff (-40 C), the NMOS about 0.79 V at each.
The P and N starving currents are set by separate control branches, so their ratio is a design value, and it was
chosen to match rise and fall at tt. The `lines` bench reads the rail a inverter from stage 4 to stage 5 at V_hi
(`*_rise_fall_pct`).

We recorded these attempts (fast line at 1.0 V, rail node rise against fall):

| attempt | tt | ss | ff |
|---|---|---|---|
| low-threshold PMOS and NMOS rails (l = 0.35 and 0.15 um), shared starving pair | 6 % | -6.5 % | 17 % |
| standard PMOS and NMOS rails, shared starving pair | 15 % | -1.4 % | 23 % |
| standard rails, own starving pairs and own N control branch | 1.1 to 1.6 % | 10.5 to 15.8 % | 6.8 % |

The low-threshold PMOS tracks the NMOS better over temperature, but at l = 0.35 um it adds gate load that the range
cannot afford (dline-unstarved-floor). The tap spacing does not carry this mismatch, since every tap interpolates
between a rising and a falling rail transition (dline-tap-spacing), and the duty at the taps stays within 2.4 to
4.5 % per stage (`*_tap_rise_fall_pct`). The 2 % goal for the rail inverter is met at tt only. This is open.
