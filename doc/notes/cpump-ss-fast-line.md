# loop: the fast line at ss settles late

At ss (1.71 V, 125 °C) the fast line does not lock at 800 MHz. In `loop` it settled with CLK8 42 ps late at code 5
(vctrl 1.089 V at the end) in one run and 71 ps late at code 7 (vctrl 1.036 V) in another, the code following the
K_DL that each run's pilot read. The open-loop pilot points put the 1250 ps lock delay of this line near 1.21 V,
so the loop stops well below the lock voltage with a steady UP excess and no net charge. The higher the code, the
lower it stops. We read this as the UP side of the pump losing its current at these codes with vctrl about 0.65 V
below vdd (cascoded PMOS source and steering switch at up to 320 µA), which cpump_current did not cover at ss
above code 0. It is not confirmed with a pump bench at ss yet.

Not fixed. The fast line at ss only reaches 800 MHz near V_hi (825 MHz at 1.267 V in `lines`), so the fix is both
more pump headroom at the top of the window and a faster line at ss.

The pump side is now confirmed and mended (cpump-window-top). The first pump at ss held UP and DN within 5 % only up
to 1.31 V at code 0 and 1.23 V at code 1, and at code 7 its UP current was 19 % short at 1.0 V. The present pump
keeps them within 0.6 % from 0.44 to 1.28 V at every code at ss. The loop has not been run at ss with it, and the
line's reach at ss is the line's own item.
