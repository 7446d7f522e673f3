# loop: a slow start loses edges in the line

With the line preset a fifth of a period too slow (D = 1.2T), the open-loop pilot of the fast line at vctrl = 0.80 V
passed only 7 of 16 edges at 800 MHz and 50 % duty, and the slow line at 0.79 V passed one edge at 600 MHz (`loop`
pilots, tt). The line bench gives 1477 ps at 0.78 V on the fast line, so the line is at the edge of losing the clock
there, and the extra tap and observer loads in dll_core are enough to push it over. The `regions` bench shows the same
fault from the other side: at 800 MHz every point at D of 1.2T or more lost the clock at one duty or both.

The loop bench now starts with the line a fifth of a period too fast (D = 0.8T), which the line carries, and it locks
from there. The pulse loss at long stage delays is a line fault and stays open in the pending list
(dline-duty-pulse-loss).
