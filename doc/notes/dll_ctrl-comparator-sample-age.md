# dll_ctrl: a comparator sample from before the hand-over sets range_fail

The first logic bench run set range_fail on the fast line at 800 MHz after a warm start from vctrl = 1.4 V, with a(0)
of 0.25 at 45 and 55 % duty (and switched the slow line away at 600 MHz from the same start). The line is fast
there (D = 0.79T), so the PFD pulled vctrl under V_hi within three cycles. The comparator still counted twice,
because the synchronised sample is two ticks old, and the first two samples after the regulator wait were taken
while vctrl was still held above V_hi. The same holds after every vctrl reset and line switch, whose last samples
belong to the reset.

A comparator now counts only when the state two ticks back was already one where the PFD or the AFLC controls
vctrl (a two-stage history of that condition), so every counted sample belongs to the loop. The cases pass, and
the comparators stay blanked for two more ticks after a switch than the 4 ticks of the switch itself.
