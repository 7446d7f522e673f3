# dll_ctrl: a line passing every other edge relocks for ever

With the slow line passing only every other edge at 800 MHz, the logic bench saw 15 missing-edge events in 1600
ticks, no switch and no lock. Each event reset vctrl to VMID, the AFLC reached its window on the edges that were
left, and reaching the window cleared the record of the first event, as the rule for the second event was first
written. The next count of 4 toggles in 16 ticks then counted as a first event again.

The record of a missing-edge event is now cleared only by lock, so a second event anywhere before lock counts as
cmp_hi (switch to the fast line, or range_fail on it). This includes the case the rule was written for, a second
event before the window. The case now switches once and locks on the fast line, and the dead-line and
low-start cases are unchanged.
