# loop: the regulator starts settled for an idle line

The first closed-loop run at tt did not lock on either line (`loop`, tt). vreg fell in a straight line from 1.516 V to
1.289 V over 60 ns, about 3.8 mV/ns, and the loop chased the slowing line with vctrl until it reached the rail. The
operating point is taken with the reference static, so the regulator settles for the line's bias current alone. When
the clock starts, the line draws about 0.75 mA more, and the regulator, whose loop answers in microseconds, leaves
the 210 pF on vreg to carry the difference.

The loop bench now starts the regulator settled for the switching line. A bench current source on vreg, equal to the
line's switching current, is present for the operating point and released 20 ps into the run. Its value comes from the
vreg slope of the open-loop pilot runs, which start with a guess, so each later pilot and the closed-loop run use the
measured current. vreg then moves by under 6 mV over the held lock (`loop`, tt). The real sequencer waits for the
regulator with the reference running, so this is the state the loop meets on chip. The regulator's slow answer to a
load step is a fault of its own (ldo-load-step).
