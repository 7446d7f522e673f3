# PFD power

The PFD draws 0.33 mW at 800 MHz at tt in `pfd_transfer` (zero offset, pump inputs as load), against a budget
of 0.25 mW. With a separate supply for each group of pull-up devices the first cut splits as follows.

| group | power at tt |
|---|---|
| drivers into the pump switch gates (up, upb, dn, dnb) | 126 uW |
| flop precharge and hold devices | 98 uW |
| merge gates | 58 uW |
| reset NOR | 29 uW |
| inverters before the up and dn drivers | 26 uW |
| arming flop (static in lock) | 0 uW |

Every node toggles once a cycle in lock, because the PFD gives an UP and a DN pulse of the reset width each
cycle. The drivers alone charge about 12 fF on each of the four pump inputs, which is half the budget, and the
rest is mostly gate and wire load on the reset loop. We tried three smaller sizings at tt.

| attempt | change | power | reset pulse | lowest upb |
|---|---|---|---|---|
| first cut | | 337 uW | 122 ps | 0.12 V |
| 1 | precharge, hold and evaluate devices 1.0 um, NOR pfets 1.5 um | 321 uW | 148 ps | 0.03 V |
| 2 | as 1, and merge gates 0.75 um, pre-driver inverters 1.0/0.42 um, pass gates 0.5 um | 294 uW | 146 ps | 0.20 V |
| 3 | as 2, and NOR pfets 1.0 um, merge gates 0.5 um, drivers 1.5/0.75 um | 265 uW | 165 ps | 0.32 V |

Shrinking only the gates outside the reset loop kept the pulse at 121 ps and gave 302 uW, but upb then stopped
at 0.52 V, so the pump's pfet switch was never fully on. Every saving either lengthens the reset pulse, which
costs static phase error through the pump mismatch, or cuts the pulse short of the rails.

The 0.25 mW budget is out of reach with the present pump inputs, and we kept the first-cut sizes. The pump puts
four equal first stages (1/0.5 um, one for each current group) on every PFD output, about 12 fF with the wire.
Each femtofarad taken off all four inputs saves about 10 uW.
