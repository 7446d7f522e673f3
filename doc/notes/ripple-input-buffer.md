# ripple: the input buffer carries most of the line's supply sensitivity

`ripple` holds each line near its lock point and puts 50 mV of 20 MHz on vdd, which feeds the bias, the regulator,
the input buffer and the phase buffers. With the present line it reads, schematic:

| figure | tt | ss | ff | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|
| fast line, delay change peak to peak | 1.0 ps | 5.7 ps | 8.0 ps | 28.1 ps | 3.9 ps |
| slow line, delay change peak to peak | 9.9 ps | 2.7 ps | 74.6 ps | 54.0 ps | 2.4 ps |
| vreg ripple peak to peak, worse line | 0.88 mV | 1.03 mV | 0.67 mV | 0.98 mV | 1.21 mV |
| lowest vdd - vreg | 249 mV | 171 mV | 321 mV | 172 mV | 158 mV |
| rejection at 20 MHz, supply trough | 42.4 dB | 37.8 dB | 44.0 dB | 39.4 dB | 36.8 dB |

The 8 ps row is met at ss and at the fast, hot crossing, and missed at tt, ff and the slow, cold crossing. To see
where the delay change comes from we moved blocks one at a time to a clean supply (scratch runs of the ripple
deck, 80 ns, 100 steps a period):

| ripple on | slow line at tt | slow line at ff | fast line at ss -40 C |
|---|---|---|---|
| every block | 7.6 ps | 59.5 ps | 28.1 ps |
| regulator only | 0.7 ps | | |
| bias only | 1.8 ps | | |
| phase buffers only | 1.4 ps | | |
| input buffer only | 7.7 ps | 59.1 ps | |
| every block but the input buffer | | 0.7 ps | 1.4 ps |
| none (the line settling alone) | | 0.6 ps | |

We made three passes on the supply side before this split. The regulator's second stage was made vdd-referenced
(vdd to vreg from -5 dB to -27 dB at 20 MHz), vref and nbias got their own filters (ldo-supply-rejection), and
the regulator, bias and phase buffers together now stay near 2 ps at tt and under 1.5 ps at ff and ss -40 C,
with vreg moving about 1 mV. What is left is the input buffer: it drives ref and refb from vdd into the line's
entry on vreg, and the line's delay follows the ripple on those edges by up to 0.6 ps/mV (ff). The fix belongs to
the input buffer or the line entry, for example an input buffer on vreg or a level shift at the entry, and the
row stays missed until one of them changes.

Two properties of the present line shape the bench. Its starving replicas settle for 20 to 40 ns after the
reference starts, so the bench judges one ripple period after 30 ns and prints the change of delay over one
ripple period as `*_drift_ps` (0.5 to 2.1 ps above). Its delay also depends on the time step: at 50 steps a
period the slow line at tt read 10.7 ps where 75 steps gave 9.1 ps, 100 steps 7.6 ps and 200 steps 8.6 ps. The
judged run takes 80 steps a period to stay within 2 minutes of CPU, and the figure carries about 1.5 ps of
numerical spread. At ss -40 C the slow line loses edges at 1.0 V at 600 MHz, and the search, which never goes
below a vctrl that lost edges, stops at 1.05 V, 121 ps short of T.
