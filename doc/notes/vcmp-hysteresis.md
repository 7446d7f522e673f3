# vcmp: hysteresis above 20 mV

With cross-coupled loads 1.7 times the diodes the comparators had 24.8 mV of hysteresis at tt, 30.3 mV at ss and
19.1 mV at ff (vcmp_thresholds), against the 20 mV we design to. The input pairs sit near weak inversion, where
the hysteresis grows with nVT ln(k) for a load ratio k, so it follows temperature. We cut k to 1.58.

| figure | tt | ss | ff | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|
| cmp_hi trip / release | 1260.7 / 1240.2 mV | 1252.7 / 1229.1 mV | 1273.8 / 1257.6 mV | 1247.2 / 1230.8 mV | 1258.4 / 1246.5 mV |
| cmp_lo trip / release | 781.4 / 802.7 mV | 773.8 / 798.2 mV | 793.3 / 810.0 mV | 776.1 / 793.4 mV | 787.3 / 799.4 mV |
| hysteresis, high / low | 20.5 / 21.3 mV | 23.6 / 24.4 mV | 16.2 / 16.7 mV | 16.4 / 17.3 mV | 11.9 / 12.1 mV |

A ratio that gives 20 mV at tt cannot also give 20 mV hot and cold. At ff, 125 C and 1.71 V the hysteresis falls
to 11.9 mV, which still holds against the 4 mV of 800 MHz pump ripple that the bench parks 1 mV under the trip
point. The window also moves with the process spread of vref (bias-reference-slope), by about 10 mV either way
at V_hi.

The parked-ripple check of vcmp_thresholds started from an operating point with vctrl inside the hysteresis, and
at ss the operating point found cmp_hi set, so the check watched a comparator that had never been low. The bench
now raises vctrl from 1.0 V to the park level and prints cmp_hi_parked_high, which reads 0 at every corner and
crossing.
