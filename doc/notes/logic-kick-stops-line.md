# dll_ctrl: a kick that stops the line ends in range_fail

The kick calibration lengthens D by about 0.875·a·T. With the fitted line, a strong loop takes D past the line's
edge-loss limit during the kick (1.18 to 1.25T at 800 MHz, against the 1.4T the line was meant to carry), and the
line stops. A stopped line neither forces nor compares, so vctrl stays where the kick left it and the line never
starts again by itself.

In the logic bench on the fitted parameters (model/params of 04:11, scratch run newbench_oldrtl, not kept), the
edge monitor then reported a missing-edge event and reset vctrl to VMID. The relock kicked at code 0 again, the line
stopped again, and this second event before lock counted as cmp_hi, which sets range_fail on the fast line. A
slow-line start switched to the fast line instead. With a weak loop the stop came at a high code (code 6 at ss), a
few ticks after the settle wait had already ended, and the same rule set range_fail during lock confirmation.
This failed 21 cases at tt and ss: L1 and L2 at a(0) = 0.25 and 0.30, O2 at the top of its sweep and N1 with
a(0) = 0.024.

## Fix

A stop after a kick is now part of the calibration, not of the line selection:

- From a kick until lock or the next vctrl reset, edges that stop for 4 ticks (a live line toggles edge_clk every
  2 ticks) or a missing-edge count end the kick as late. The edge-loss limit is above 8T/7 at every corner (1.18T
  at the lowest, against late7 at 1.149T), so late7 has already been set on the way.
- vctrl is reset and the loop relocks on the code just written, without a second kick.
- The stop is counted in the event count and the sticky flag, but it is not the pending event that makes a second
  one count as cmp_hi.

The 21 cases pass (scratch run final1, not kept). A loop strong enough to stop the line at code 0 keeps code 0
without cal_fail, because late3 (4T/3) lies beyond the edge-loss limit and is never seen. This leaves case CF open
until the line carries its kick.
