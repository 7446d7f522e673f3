# dll_ctrl: a weak loop warm-started beyond a threshold leaves a good line

With a(0) = 1/56, a warm start from vctrl = 1.4 V set range_fail on the fast line at 800 MHz, and on the slow line
at 600 MHz it switched away and then set range_fail (logic bench, L1 warm starts). The line covers the reference in
both cases, but the PFD at code 0 lowers vctrl by about 30 mV a tick, so cmp_hi stays asserted for about 6 ticks
while the PFD is in control, and 2 ticks qualify it. A loop of a = 0.024 to 1/56 locking 40 mV under V_hi needs 15
to 20 ticks from the top of the pump. A longer qualification for every trip would cost about 20 ticks of the lock
time budget at 600 MHz.

A comparator that is already asserted when a warm start hands vctrl to the loop is now ignored until it reads clear,
or for at most 32 ticks. Every other trip still counts after 2 ticks. The L1 warm starts lock, a weak loop started
from the top of the pump at ss stays on the fast line, and a slow line too slow for 800 MHz, started at 1.4 V, still
switches to the fast line once the 32 ticks have passed. The limit was later raised to 96 ticks, when the fitted
loop needed up to 85 (logic-warm-start-pull-time).
