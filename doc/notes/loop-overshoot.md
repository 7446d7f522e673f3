# loop: the lock transient overshoots, and the bench picked codes from the old pump

The loop bench chose its code from the pump's design values, and those were still the first pump's 40 µA units into
1 pF after the pump had become 10 µA units into a 0.25 pF MIM capacitor. The codes it held were therefore about half
the ones the calibration would keep, and the kick bench's a figures were off by the same ratio. The constants now
read 10 µA and 0.44 pF, the loop capacitance with the gates and junctions on vctrl from a charge step on dll_core's
vctrl node (model-agreement).

With the right codes the loop locks at every corner, but the transient overshoots by 12 to 21 % at a of 0.13 to 0.16
by design values (scratch runs loop_<corner>, not kept), and a first-order loop should not overshoot at all. Two things
raise the loop's gain near lock above its design value: the line's delay lags vctrl by 2.1 to 3.0 ns (line-control-lag),
and near zero error the PFD and pump deliver 2.5 to 4.4 times I_cp (model-pfd-charge-gain). At code 7 on both lines
(`make ringing`, tt, a scratch run, not kept) the loop still locks, with 34 and 38 % overshoot and 6 and 11 swings
beyond ±5 ps. This stays open until the lag and the PFD's charge near zero are mended; the bench's figures are kept.
