# ldo: slow recovery from a load step

The first regulator let vreg fall by about 0.68 V for a 0.3 to 1.2 mA step and took about 5 us to recover
(ldo_step, tt). Its loop was slew limited: the first stage had 2.5 uA a side to recharge 20 pF of lag-lead network,
and its crossover sat far below what 210 pF on vreg can bridge. A line that starts passing edges again steps the
load from its 50 uA idle current to about 1 mA within a reference period, and 200 pF carries that for only about
10 ns per 50 mV, so the loop has to answer in nanoseconds.

We rebuilt the regulator around that step:

- The error amplifier is two stages with a Miller capacitor and a series resistor. Above the zero (1.6 MHz) the
  second stage is a 75 kohm transimpedance, so a dip reaches the pass driver through a proportional path at once,
  and the 1.3 pF capacitor only removes the static error with a time constant near 100 ns.
- The pass device mirrors a diode at 1/11 of its width, fed through an 8:1 NMOS mirror from a small PMOS driver.
  The gate node stays low impedance, and its pole follows the load current as the loop crossover does.
- The pass device is a short (l=0.35) regular-threshold PMOS in weak inversion, with about 3 pF of gate instead
  of 20 pF.
- vreg carries 400 pF of MOS capacitance. With 300 pF the resume dip was 46 mV at ss, too close to the 50 mV
  budget; with 400 pF it is 44 mV for a harder step (50 uA to 1.05 mA in 1.25 ns).

The loop crosses over at 3.7 to 5.1 MHz with the line idle and at 26 to 34 MHz at 1 mA, with 36 to 53 degrees of phase
margin over the corners and crossings (loop gain by injection at the input pair, scratch runs). The results of
`ldo_step`, schematic:

| figure | tt | ss | ff | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|
| resume dip, 50 uA to 1.05 mA | 38.6 mV | 43.8 mV | 32.3 mV | 35.1 mV | 41.9 mV |
| back within 5 mV after the resume | 181 ns | 257 ns | 123 ns | 207 ns | 159 ns |
| line switch, 0.3 mA either way | 5.5 mV | 6.3 mV | 4.7 mV | 5.2 mV | 6.0 mV |

A real fast line restarting at 800 MHz (idle 0.16 mA to 1.06 mA) dipped vreg by 25 mV and was back within 5 mV in
about 245 ns (scratch run with dline_pair, tt), so the bench's current step is the harder case. When a line loses
its edges vreg rises by 25 to 34 mV and takes 0.5 to 0.7 us to come back, because the regulator cannot sink and
only the divider and the idle line discharge the 400 pF. That case has no budget, and the model carries it only
through the next resume.
