# bias: a false DC solution with the PTAT node at 507 kV

At the ff -40 °C 1.89 V crossing with high resistors, `bias_dc` read vref 841 mV and a bias unit of 0.72 µA. The
operating point had put the PTAT resistor's top node at 507 kV, where the xhigh_po model turns its current around,
the same fault that had parked the emitter at -1.5 GV before it got its clamp (bias-reference-slope). A transient
start was fine at that crossing (`bias_startup` 1302 mV), so only the DC solution was wrong.

The PTAT node now has the same smallest pw2nd junction to vss as the emitter, reverse biased in use. `bias_dc` then
reads 1302.5 mV at that crossing, and tt, ss and ff are unchanged to the 0.1 mV (1292.7, 1282.3 and 1308.7 mV;
scratch runs of `bias_dc`, not kept).
