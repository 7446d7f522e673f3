# dline_pair: taps alternate long and short with a weak cross coupling

With separate starving devices the rails no longer drift apart, but the taps still alternated long and short. At
tt and V_hi the fast line gave taps 161, 127, 163 and 131 ps apart (D = 1165 ps), against a systematic spacing
budget of 2 ps. Tap k is the rising node of stage k, which lies on rail a for even k and on rail b for odd k. Its
spacing to tap k+1 is one rise delay plus the rail offset, or one fall delay less that offset. A rail inverter
rises 10 to 16 % slower than it falls at tt (more at ff), and the offset left by the entry decays only slowly
under a weak coupling, so the two do not cancel.

Each tap now interpolates between two rail nodes. The tap multiplexer has two line gates per line with a shared
output, one on the rising node of stage k and one on the rising node of stage k+1 on the other rail, so the tap
edge falls midway between them. The sum of the two node times advances by exactly one rise and one fall delay per
stage on either rail, so every spacing is (r + f)/2 whatever the rail offset and the rise and fall mismatch.
With the same sizes the taps at tt and V_hi read 154, 148, 156, 149, 153, 150, 155 and 152 ps. Every rail node
now carries two gate inputs (dummy gate loads where a node feeds fewer than two taps), and an eleventh stage loads
the last interpolated node as the other stages do.

The remaining spread at the lock points is 3.1 to 7.8 ps (`lines`, `*_spacing_ps`), above the 2 ps
budget. A gate with a shared output interpolates well only while the two input edges
overlap in time, and at 150 to 200 ps per stage they overlap only in part. This is open.
