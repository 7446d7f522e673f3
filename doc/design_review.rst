Design review
=============

Reviewers who had only the specification, the plan and the limits read the plan three times. The first read found
L1 to L5, B1 to B5, O1 and O2, and the plan was changed before design. The second read, without simulation, gave R1
to R5. The third read took in the first transistor loop and gave W1 to W7 and N1 to N4. Each case below names the
test or run that covers it now, and says plainly where that run misses. A transistor figure is from the
schematic, with junction areas and estimated wire loads, unless it names the extracted pair (Magic's extraction of
the drawn line pair, the other blocks as schematics). "Model" figures come from the
phase-domain model fitted at the corner. Corners are tt, ss (1.71 V, 125 °C) and ff (1.89 V, -40 °C).

Open items stand in ``signoff/pending``, each with its figure.

First and second reads
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Forcing at code 3 moves D by a whole a·T a cycle. The slow line at 800 MHz at ss starts near 1.6T and
       alternates between 0.6T and 1.6T without reaching the window.
     - serious
     - Forcing pulses of one reference high time, and forcing and phase lock at code 0.
     - Model ``false_locks`` over 32 starts a corner (both lines, 0 V to the top of the pump, 600 and 800 MHz, 45
       and 55 % duty), and the logic bench's L1 cases with a(0) of 0.25 and 1/56 from four starts at both duties.
       The L1 cases pass. The model counts 3, 4 and 8 false locks at tt, ss and ff: none is a harmonic lock, each
       locks on the period with cal_fail set (model-false-lock-calibration).
   * - L2
     - The kick flags alias from about 1.71T, and a binary search never kicks code 7, so weak and strong loops
       end with wrong codes and no cal_fail.
     - serious
     - Kick upward from code 0, one code a kick, late on either flag, kick code 7 before cal_fail.
     - Logic bench L2: a(0) = 0.20, 0.25, 0.30 (code 0) and 0.01 (cal_fail) at 45, 50 and 55 % duty, and the
       codes of a(0) at 0.10 and 0.13. Six runs miss: a(0) of 0.20 and 0.25 keep code 2 and 1, because the kick
       falls short of the PFD's charge near zero (logic-bench-open-cases).
   * - L3
     - A kick measures a chord of the tuning curve; with a small starved share every accepted code could leave the
       pole outside its window.
     - serious
     - 7T/8 kick, starved share of at least 0.3, V-to-I control with a fixed minimum current.
     - ``lines`` prints s on both lines (row line_starved_share, at least 0.44 at every corner), and ``model``
       prints the pole rows after the logic's calibration: f_ref/f_pole from 4.75 to 34.7, met at tt and ss and
       missed at ff (1.30), where the PFD's charge near zero puts the loop's gain above the window.
   * - L4
     - At 55 % duty, D from 2.067T to 2.2T decodes as window. Above 4T the decode reads under.
     - serious
     - A fourth flop samples CLK0 on CLK3; Q4 high with Q3 low decodes as upper; the minimum control current keeps
       D at vctrl = 0 V below 4T.
     - ``aflc_regions`` (ideal taps, 23 points from 0.5T to 3.9T at both duties) decodes every point as the
       equations say at tt, ss and ff, once the sampling flop's setup was cut to 10 ps (aflc-sampler-setup note). ``regions`` drives the decode from dline_pair, which carries every edge only up to 1.12 to 1.25T on
       the worse line and duty (R2), and the edge monitor takes over above that. The model's start sweep from 0 V covers the rest.
   * - L5
     - The comparators trip at the range ends with no blanking, so the slow line switches late and the fast line
       reads a stale comparator.
     - serious
     - Blanking for 4 ticks after a switch, qualification after 2 ticks, 20 mV hysteresis.
     - ``vcmp_thresholds`` (hysteresis 12 to 24 mV), ``loop`` counts comparator trips (0 at every corner), logic
       bench L5 (800 MHz at ss from the slow line, 600 MHz at ff from the fast line).
   * - B1
     - Sixteen starved inverters a period cannot reach 800 MHz at ss.
     - serious
     - Pseudo-differential stages with alternating taps.
     - ``lines`` on the extracted pair: fast line at V_hi 1076, 930 and 1291 MHz at tt, ss and ff, and at least
       840 MHz at every crossing of 1.71 and 1.89 V, -40 and 125 °C, with doubled P starving devices
       (line-range-crossings note).
   * - B2
     - V_lo of 0.5 V puts the control device below threshold.
     - serious
     - V_lo 0.8 V, VMID 1.0 V, V_hi 1.25 V.
     - ``lines`` row line_gain_ratio: K_DL(V_lo)/K_DL(V_hi) at most 2.78 at every corner on the extracted pair
       (commit 2d5e8e4; 2.87 on the schematic).
   * - B3
     - A start at code 3 rails vctrl in one forced cycle, the line stops and the loop ends in range_fail.
     - serious
     - As L1 and L2; the line and the DN pump keep working a kick's depth below V_lo.
     - Logic bench B3 cases (three miss: two starts at 1.9T that the fast line cannot reach, and a kick past the
       slow line's edge limit); model ``lock_time`` with a line switch (1.24 µs at worst on the extracted pair, CI run
       of commit 7c9b7d9; 2.35 µs against 2 µs on the schematic); ``cpump_current`` holds UP and DN within 5 % from
       0.40 V.
   * - B4
     - At ss the pass device has 115 mV and no rejection is left at 20 MHz.
     - serious
     - Pass device in weak inversion, 400 pF on vreg.
     - ``ripple`` (row supply_ripple) at every corner, with the headroom at the trough; fault
       ``ldo-decoupling-width``.
   * - B5
     - The closed transistor loop takes about 39 minutes a corner.
     - moderate
     - At least 100 cycles, two single-thread runs side by side, each sized from a short pilot.
     - ``loop`` prints its CPU time and point count; ``.ci/run`` prints each bench's CPU time.
   * - O1
     - A deep kick can drive vctrl to cut-off before the closing edge, so the one-shot never closes.
     - serious
     - Kick upward from code 0, a watchdog that closes the one-shot within 2T, a minimum control current.
     - ``kick`` at tt, slow line at 600 MHz (the steepest lock point, K_DL 1751 ps/V), code 7, the deepest the
       pump gives (a = 0.32 from the pump's design values): the one-shot closes after 1419 ps and CLK8 keeps
       toggling. a = 0.6 is beyond the pump's reach. The logic bench's O1 case runs a(0) = 0.2 on a hyperbolic
       curve and misses: it keeps code 1 (a = 0.40), the kick shortfall of L2.
   * - O2
     - The kick threshold moves with the static phase error and the tuning law.
     - serious
     - 7T/8 kick, PFD held off until two kicked edges, late3 only at code 0.
     - Logic bench O2: a(0) from 0.09 to 0.28 with a 20 ps offset either way, 53 of 80 runs miss for the same
       kick shortfall as L2; ``kick`` at tt (late7 first at code
       3, a = 0.159 from design values, and set at every code above).
   * - R1
     - A forcing pulse from CLK0 to the next CLK4 edge vanishes as D falls to 2T.
     - serious
     - Every forcing pulse ends on the CLK0 fall.
     - Already handled. ``aflc_regions`` at tt, ss and ff gives forcing pulses of 561 to 563 ps at 45 % and 686 to
       688 ps at 55 % duty at 2.03T and 2.1T, the reference high time.
   * - R2
     - A starved line at 800 MHz loses a 45 % duty clock, so the AFLC gets no samples.
     - serious
     - Every edge carried up to D = 1.4T at both duties, and an edge monitor (edge_div and the logic) that resets
       vctrl to VMID when edges stop.
     - Still open. ``lines`` row line_edge_limit: 1.25T at tt, 1.17T at ss and 1.12T at ff, the worse
       line and duty, against 1.4T (line-edge-limit note, ten attempts); 1.22T, 1.19T and 1.14T on the extracted
       pair (commit 2d5e8e4).
       ``edge_div_run`` shows edge_clk on a live line and none on a dead one; the logic bench's R2 cases (a dead
       line, a line that passes half its edges) recover through the edge monitor.
   * - R3
     - A current linear in vctrl plus a minimum cannot tune 1.6x with a K_DL ratio of 3.
     - serious
     - A second line: each rail inverter starved by its own pair, a control law near linear in delay.
     - Fixed. ``lines`` at tt, ss and ff: range_low 456, 412, 549 MHz; range_high 916, 874, 1106 MHz; overlap
       16.7, 13.6, 19.0 %; s at least 0.44; K_DL ratio at most 2.87.
   * - R4
     - A line too slow for the AFLC window keeps it forcing UP with vctrl at the rail, and the logic never switches.
     - serious
     - The logic also switches when a comparator stays asserted for 2 ticks while the AFLC forces toward that rail.
     - Fixed. Logic bench case R4; the fault ``dll_ctrl-comparator-pfd-only`` takes this rule out and the bench
       catches it.
   * - R5
     - Just above 2T at 55 % duty, under and upper decode together.
     - serious
     - Under is Q2, Q3, Q4 and Q6 all high.
     - Already handled. ``aflc_regions`` decodes upper alone at 2.03T and 2.1T at 55 % duty at tt, ss and ff.

Third read: the first transistor loop
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The delay lags vctrl by about two reference periods, and the lock transient overshoots.
     - serious
     - Faster starving control; the model carries the measured lag.
     - Open. ``lines`` row line_lag: 2.1 to 3.0 ns against 1.25 ns (line-control-lag note, thirteen attempts);
       5.52 to 6.34 ns on the extracted pair, whose stage is 1.5 times wider and whose P starving devices are
       twice as wide again (commit 2d5e8e4).
       ``loop`` prints the overshoot (12 to 21 % at tt, ss and ff); ``make ringing`` runs the loop at the highest code
       calibration can keep (code 7 on both lines at tt: it locks, but overshoots 34 and 38 % and swings 6 and 11 times beyond
       ±5 ps, so the ringing is not gone).
   * - W2
     - The pump loses its UP current near the top of the window at ss.
     - serious
     - A pump of 10 µA units with local drivers and current-splitting branches.
     - Fixed. ``cpump_current``: UP and DN within 0.6 % at every code from 0.40 to 1.40 V at tt, ss and ff.
       ``loop`` at ss locks (both lines, worst static error 19.9 ps).
   * - W3
     - The regulator answers a load step in microseconds, compensated by a lag-lead network.
     - serious
     - Miller compensation and 400 pF on vreg.
     - Fixed. ``ldo_step``: a line switch dips vreg 4.7 to 6.3 mV, and either step is back within 5 mV in 123 to
       257 ns at the corners and crossings. The model carries the regulator's settling.
   * - W4
     - The lines overlap by 3.8 % at ss.
     - serious
     - The second line, with the slow line's current fraction set at ss.
     - Fixed. ``lines`` row line_overlap: 16.7, 13.6 and 19.0 % at tt, ss and ff.
   * - W5
     - The slow line's band is measured at a clock it would not lock to.
     - moderate
     - Each band end measured with the input period equal to the measured D.
     - Fixed in ``lines``: range_low is measured at ff (549 MHz).
   * - W6
     - The pump has no current-splitting branches.
     - moderate
     - Built.
     - Fixed. ``cpump_current`` and ``cpump_static`` at every corner. The branches cost up to 6.6 ps of settling
       offset at tt, and charge sharing stays over its 3 ps budget (3.2 to 11 ps; cpump-steering-drive note).
   * - W7
     - The regulator's set point follows temperature, and at ss it is in dropout.
     - serious
     - A reference whose PTAT and V_BE slopes cancel.
     - Fixed. ``bias_dc`` vref 1282 to 1309 mV; ``ldo_dc`` vreg 1487 to 1518 mV at every corner and crossing;
       ``ripple`` headroom at the trough 171 mV at ss. ``lines`` reads vreg at 1.5 V.
   * - N1
     - A held slew after a missing-edge event trips cmp_hi on a line that covers the reference.
     - serious
     - A missing-edge event resets vctrl to VMID and blanks the comparators; a second event before the window
       counts as a qualified cmp_hi.
     - Logic bench N1: fast line at 800 MHz at ss from 0.6 V and from 0 V (both pass).
   * - N2
     - Four ticks between kicks leave a weak loop unsettled.
     - serious
     - Wait about 24/(code + 1) ticks, at least 4, after each kick.
     - Logic bench N2: a(0) = 0.024 with +20 ps (passes); model ``lock_time`` with a line switch.
   * - N3
     - One current fraction for the slow line may not serve both ends of its band.
     - moderate
     - The range rows at every corner decide.
     - Did not arise: ``lines`` meets range_low and line_overlap at tt, ss and ff with one fraction.
   * - N4
     - The regulator budget covered a line switch only, not a line that starts passing edges again.
     - serious
     - Both steps in the regulator budget: under 50 mV, back within 5 mV in 300 ns.
     - Fixed. ``ldo_step``: the step from 50 µA to 1.05 mA in 1.25 ns dips vreg 32 to 44 mV and is back within
       5 mV in 123 to 257 ns at the corners and crossings. The model's false-lock sweep and lock_time carry the dip.
   * - E3
     - The PFD reads the observer buffers, so their skew against the clock buffers lies outside the loop.
     - moderate
     - PFD on CLK0 and CLK8 with dummy inputs. Left out.
     - Met. ``offset`` on the extracted pair: 47.8 ps at tt (commit 3767dc3).
   * - E4
     - The pump's dump follower rings, so a cycle's charge depends on the cycles before it.
     - moderate
     - Model of the follower: agreement 18.4, 17.6, 27.4 %; false locks 13, 14, 14 (model, extracted pair;
       model-agreement note). Left out.
     - Open. ``agreement``: 20.1 % at tt (commit 7c9b7d9).
