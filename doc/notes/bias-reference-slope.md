# bias: reference slope and an operating point that parked the emitter

vref is V_BE of the PNP at 10 uA plus the drop of the PTAT current across a resistor of the same kind as the
beta multiplier's, so the PTAT part keeps no resistor spread. With Rref at l=8 the PTAT part was too large, and
vref rose 20 mV from -40 to 125 C at every process corner (1329 to 1349 mV at tt). We swept Rref with the
temperature from -40 to 125 C at tt, ss and ff:

| Rref length | vref at 27 C, tt | spread over -40 to 125 C |
|---|---|---|
| 8 um | 1334 mV | 20 mV |
| 7.6 um | 1305 mV | 7 to 8 mV |
| 7.43 um | 1293 mV | 2.4 to 3.7 mV |

At l=7.43 the slopes cancel and vref sits at 1292.7 mV at tt, 1282.3 mV at ss and 1308.7 mV at ff. The lower vref
moved two ratios: the regulator divider is now 29/25 (vreg 1499.7 mV at tt) and the comparator ladder keeps its
taps at 19, 24 and 30 units but ends at 31 units, so V_lo, VMID and V_hi stay at 792, 1000 and 1250 mV.

During the sweep one operating point (ss, 35 C, Rref at l=7.2) came out with vref at 2.73 V and the emitter at
-1.5 GV. The xhigh_po model turns negative at hundreds of volts (ldo-divider-operating-point), and nothing
bounded the emitter from below because the PNP's base-emitter junction is then reverse biased. A minimum n+
junction from vss to the emitter clamps it and stays reverse biased in use. The operating point at every 5 C
from -40 to 125 C is now correct at tt, ss and ff.

The filters that keep supply ripple out of vref and nbias slow the start a little: vref reaches 98 % of its
final value 2.0 us after enable at tt, 2.3 us at ss and 2.7 us at ss -40 C (bias_startup), against 1.4 us before.
