# Tuning curve of a line that lags by four nanoseconds

The first line bench stepped vctrl through 15 levels of three reference periods each and took the last edge of each
level. At tt the table came out non-monotonic, and the vreg gain of the slow line came out positive.

## Cause

After a step of vctrl the line's delay settles with a fast part of about one period and a slow part of several
nanoseconds (a single time constant fitted to it is 4.2 ns on the fast line and 4.8 ns on the slow line at tt), and
it creeps by about 3 % for 15 ns after the line starts. Three periods catch about two thirds of a step, and
extrapolating from the two edges that a level holds amplified the error.

## Fix

vctrl now ramps down from 1.6 V to 0.2 V and back up, slowly (0.05 V/ns) through the comparator window, with the
reference period following the delay. The two ramps see the lag with opposite signs, so their mean is the settled
curve to first order and half their distance, over the ramp rate, is the lag. A static run at 0.92 V and 1.08 V
(30 ns each, tt) still read 40 to 50 ps shorter than that mean, from the bend of the curve and the reference
period.

The table is now scaled to the delay settled at the lock point of the line's band end in a bench with the core's
tap wires, and the lag comes from a step of vctrl there, fitted as two lags in series (about 0.5 ns and 4.4 ns on
this line at tt). Half the distance of the ramps measures only their sum.
