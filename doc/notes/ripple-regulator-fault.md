# ripple: no figure at ss and ff when the regulator does not hold vreg

The fault `ldo-decoupling-width` (the regulator's decoupling MOS typed a tenth as wide) was not caught in the CI
run of 3ec4aaf: `ripple` printed 928 ps at tt, but exited with an error at ss_125C_1v71 and ff_n40C_1v89, so the
row had no value at two corners and signoff could not count it as failed. The runs below are `signoff sim ... ripple`
on a copy of the project with the fault's patch applied (scratch runs, not kept).

## Causes

With a tenth of its capacitance the regulator runs vreg in a sawtooth of 0.3 to 0.4 V. Each bench step that
assumed a working line broke on it:

- At ss the two pilots read 1343 ps at 1.000 V and 1405 ps at 1.093 V on the fast line: the delay rose with vctrl
  because the pilots ended on different parts of the sawtooth, and the secant refused a rising chord.
- At ff the line lost edges in the judged run (a tap followed the one before by 1064 ps), and the bench stopped on
  the first lost edge.
- At ss, once past the pilots, the slow line's last reference edges did not reach CLK8 before the run ended, so
  the drift figure, read 2 periods before the end, fell outside the series.

## Fix

- A pilot chord on which the delay does not fall as vctrl rises says nothing about the line, as with pilots a few
  mV apart: the bench takes the Newton step from the pilot nearer the target, and prints a note.
- The judged run follows each edge through the line as before, but where a tap follows the one before by more
  than half a period it goes on from that tap's next edge, so a lost edge reads as a delay about a period longer,
  and the bench prints `<line>_lost_edges`. The pilots still treat a lost edge as a line too slow.
- The drift window ends at the last edge that reached CLK8, where that comes before 2 periods from the end.

With the fault the bench now reads 928.2 ps at tt (the first run, which had no error), 525.2 ps at ss and
2642 ps at ff with 5 lost edges on the fast line, against the 8 ps row. Tests: `tests/test_ripple.py`.
