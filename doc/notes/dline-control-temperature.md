# dline_pair: a minimum current from nbias tunes too little when hot and too steeply when cold

The control current is a square-law NMOS on vctrl plus a fixed minimum. With the minimum mirrored from nbias, the
fast line tuned only 1.30x between V_lo and V_hi at ss (125 C) and the lines overlapped by 5.5 %, while at ff
(-40 C) the K_DL ratio between the thresholds reached 4.0 (`lines`). The control device's current at V_lo
(0.78 V) hardly changes with temperature, since V_lo lies near its zero temperature coefficient point, but at V_hi
it falls from 33 uA/um at -40 C to 18 uA/um at 125 C. The nbias current stays near 10.5 uA at every corner, so the
ratio of the currents at V_hi and V_lo ran from 1.6 hot to 2.4 cold.

The minimum now comes from a second long-channel NMOS of the same length with its gate on vreg. It follows the
same mobility and threshold as the control device, so the current ratio stays near 2 over temperature. With this
change, and the fast line's devices widened by a quarter to keep its top at ss, the fast line tunes 1.47x at ss,
the lines overlap by 13.6 % there, and the K_DL ratio at ff is 2.87 (`lines`). Note that the minimum now
depends on vreg, which the regulator holds within 3 %, and that the line no longer draws on nbias. The slow line
uses the same law at 0.63 of the fast line's devices.
