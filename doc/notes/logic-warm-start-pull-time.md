# Logic: a weak loop warm-started at the top of the pump outlasts the comparator allowance

On the final parameter files the logic bench set range_fail in the case "WS ss 800MHz a0=0.018 from the top of the
pump", with no switch, although the fast line locks at 800 MHz at ss with vctrl = 1.10 V. The warm start hands
vctrl = 1.595 V to the loop with cmp_hi asserted, and the logic ignored that comparator for at most 32 ticks. The
PFD at code 0 lowers vctrl by 14 mV a tick at first and by 7 mV a tick near 1.25 V, so vctrl fell under the
release of cmp_hi (V_hi - v_hyst = 1.222 V) after 31.9 ticks, and the synchronised copy cleared two ticks later.
The allowance ran out first, the two qualifying samples followed, and the fast line was taken as too slow.

The loop in the bench follows the model here: the same charge law with the DC current beyond its table, the PFD
off in the forcing regions, and the same line lags and comparator hysteresis. So the pull time is a property of
the loop, and the allowance, sized on an earlier fit at 15 to 20 ticks, was too short.

We computed the pull time from the top of the pump for a(0) = 1/56 at code 0 with the bench's equations, for every
line and reference where the lock point lies under the release:

| corner | line | 600 MHz | 700 MHz | 800 MHz |
|---|---|---|---|---|
| tt | fast | 4.5 | 27.2 | 38.4 |
| tt | slow | 36.8 | 59.6 | no lock point under the release |
| ss | fast | 10.0 | 23.1 | 31.9 |
| ss | slow | 34.6 | no lock point under the release | no lock point under the release |
| ff | fast | no lock point | no lock point | 42.6 |
| ff | slow | 39.0 | 65.0 | 83.2 |

The longest is 83 ticks, or 85 with the synchroniser, so the allowance is now 96 ticks. A comparator that reads
clear still ends it at once. The cost falls on a line that cannot reach the reference at all: the warm start of a
slow line too slow for 800 MHz now switches 64 ticks later and locks after 195 ticks (1.95 µs).

The whole bench (scratch run fix1, not kept) fails 77 of 157 runs instead of 78. The WS case passes and locks on the
fast line after 137 ticks, and no other case changes.
