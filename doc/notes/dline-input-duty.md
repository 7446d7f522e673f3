# dline_pair and inbuf: the reference reached the line with a longer high phase

The line loses a short phase first (dline-duty-pulse-loss), so any duty error before the line costs edge margin at
one of the two duties. At tt with 45 % at the pad, ref left the input buffer 47.3 % high and refb 53.8 % high, and
after the entry and stage 0 the rail a node read 49.9 % and the rail b node 55.9 %. At 55 % at the pad the same
offsets put the rail a node at 60.4 %, and the fast line lost edges from D = 1.05T.

The two outputs of inbuf come through different paths (an inverter pair for refb, a pass gate and an inverter for
ref), so their drivers are now trimmed apart: XMP5 4.5 um and XMN5 3.6 um for ref, XMP4 7 um and XMN4 2.6 um for
refb. ref and refb then keep the pad duty to 0.1 % at tt, 1.2 % at ss and 0.4 % at ff (inbuf alone, 20 fF on ref).
The entry inverters are widened to 8 um on the P side, which brings the rail nodes after stage 0 to 44.2 and 55.8 %
for 45 % at the pad, and 54.4 and 45.6 % for 55 %. The 55 % limit rose from 1.05T to 1.25T at tt.

The duty of the reference still moves with vdd. At ff the high time of ref falls by 0.063 ps and that of refb rises
by 0.076 ps for each mV on vdd, and the line delay follows the duty at its input, which is what the `ripple` bench
sees through the input buffer (ripple-input-buffer).
