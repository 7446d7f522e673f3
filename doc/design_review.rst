Design review
=============

The plan was read by reviewers who had only the specification, the plan and the limits. Each finding below was
shown with a failing case, and the plan was changed before design. A second read of the plan, also without
simulation, gave five more cases (R1 to R5). We simulated each of those on the shortest bench that could show it;
the table says which.

Where the covering test belongs to a part that is not built yet (the logic and its bench, the phase-domain model,
the corner and crossing runs), the table says so and ``signoff/pending`` carries the item.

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
     - Forcing pulses of one reference high time, and forcing and phase lock at code 0, so a forcing step stays
       under T/6 for any loop that can be calibrated.
     - Model false-lock sweep with a(0) of 0.25 and 1/56 at 45 and 55 % duty, and the same gains in the logic
       bench. Both later (pending).
   * - L2
     - The kick flags alias from about 1.71T, and a binary search never kicks code 7, so weak and strong loops
       end with wrong codes and no cal_fail.
     - serious
     - Kick upward from code 0, one code a kick, late on either flag, kick code 7 before cal_fail.
     - Logic-bench cases a(0) = 0.20, 0.25, 0.30 (code 0) and 0.01 (cal_fail) at 45, 50 and 55 % duty. Later
       (pending).
   * - L3
     - A kick measures a chord of the tuning curve. With a small starved share on the fast line at V_hi at ss, every
       accepted code leaves f_ref/f_pole between 58 and 210.
     - serious
     - 7T/8 kick, starved share s of at least 0.3 at both thresholds, V-to-I control with a fixed minimum current.
     - ``lines`` prints s at both thresholds on both lines at every corner. The model's pole rows and the kick
       comparison of ``agreement`` come later (pending).
   * - L4
     - At 55 % duty, D from 2.067T to 2.2T decodes as window and the loop chatters at 2.2T. Above 4T the decode
       reads under, and nothing bounds D when V_lo is below threshold.
     - serious
     - A fourth flop samples CLK0 on CLK3, Q4 high with Q3 low decodes as upper, and the minimum control current
       keeps D at vctrl = 0 V below 4T.
     - ``regions`` (aflc and lock_sampler driven by dline_pair at 45 and 55 % duty, tt) decodes every point the
       line carries as the equations say, with no double decode. The line carries the clock only up to about
       D = T at both duties (26 of 36 points lost it), so the decode above that is shown only by ``aflc_regions``
       with ideal taps (all 50 points from 0.5T to 3.9T right at tt; at ss the sweep was stopped after 35 points, and one of
       them, 0.8T at 55 % duty, read under instead of window). The line fault is open (pending), and
       the model sweep from 0 V comes later.
   * - L5
     - The comparators trip at the range ends with no blanking, so at 800 MHz at ss the slow line switches late
       and the fast line reads the stale comparator and sets range_fail.
     - serious
     - Blank both comparators for 4 ticks after a switch, qualify a comparator after 2 ticks with the PFD in
       control, 20 mV hysteresis, 1.6x tuning per line with 40 ps beyond the band.
     - ``loop`` counts comparator trips over the held lock. The logic-bench offset cases come later (pending).
   * - B1
     - Sixteen starved inverters a period cannot reach 800 MHz at ss.
     - serious
     - Pseudo-differential stages with alternating taps, so a stage costs one inverter delay. Rise and fall
       matched within 2 %.
     - ``lines`` prints the stage delay and fast_fmax at every corner. The ss -40 °C crossing comes later.
   * - B2
     - V_lo of 0.5 V puts the control device below threshold, so K_DL at V_lo is over 21 times K_DL at V_hi.
     - serious
     - V_lo 0.8 V, VMID 1.0 V, V_hi 1.25 V, all in strong inversion, with a fixed share of the current.
     - ``lines`` prints K_DL at both thresholds and their ratio.
   * - B3
     - A start at code 3 rails vctrl in one forced cycle, the line stops and the loop ends in range_fail.
     - serious
     - As L1 and L2. The line and the DN pump keep working a kick's depth below V_lo.
     - Logic-bench cases and the model's lock_time with a line switch. Later (pending).
   * - B4
     - At ss, 125 °C and 1.71 V the pass device has 115 mV and no rejection is left at 20 MHz.
     - serious
     - Pass device in weak inversion at the full line current, at least 200 pF of MOS capacitance on vreg.
     - ``ripple`` and an .ac of ldo at the trough. Later (pending).
   * - B5
     - The closed transistor loop takes about 39 minutes a corner.
     - moderate
     - At least 100 cycles, the two lines as two single-thread runs side by side, each sized from a 20 ns pilot.
     - ``loop`` prints its CPU time and point count.
   * - O1
     - A kick at code 3 can drive vctrl to cut-off before the closing edge, so the one-shot never closes and the
       line stops.
     - serious
     - Kick upward from code 0, a watchdog from the input buffer that closes the one-shot within 2T, a minimum
       control current, a(0) at most 0.11 where a line is steepest.
     - ``kick`` at tt, slow line at 600 MHz (the steepest lock point, K_DL 2.0 ps/mV), code 6 (a = 0.56): the
       one-shot closes after 1463 ps, but CLK8 stops toggling, because the kicked line is slow enough to lose the
       clock. This is a listed miss until the line is mended (pending). The logic-bench case comes later.
   * - O2
     - The kick threshold moves with the static phase error and the tuning law, so good loops can get cal_fail.
     - serious
     - 7T/8 kick, PFD held off until two kicked edges, late3 checked only at code 0, static phase error budget of
       20 ps.
     - ``kick`` at tt: late7 first sets at code 1, a = 0.161 (code 0, a = 0.080, is not late), and stays set
       for every higher code. The logic-bench sweep of a(0) with a ±20 ps offset comes later (pending).
   * - R1
     - A forcing pulse from CLK0 to the next CLK4 edge lasts (D/2 mod T), which vanishes as D falls to 2T, so the
       loop stops just above 2T with the PFD held in reset.
     - serious
     - Every forcing pulse ends on the CLK0 fall, so its width is the reference high time whatever D is.
     - ``aflc_regions`` (ideal taps, tt) gives forcing pulses of 563 ps at 45 % and 688 ps at 55 % duty at every
       D, 2.03T and 2.1T included, equal to the reference high time.
   * - R2
     - With the plan's bound of 5 ns at vctrl = 0 V, a stage at 800 MHz takes T/2, and a 45 % duty clock dies
       in the line, so the AFLC gets no samples.
     - serious
     - The minimum current keeps D at 0 V far below 4T, and the 45 % duty clock at 800 MHz must reach CLK8 at
       0 V.
     - ``lines`` runs that clock at vctrl = 0 V on both lines. It does not reach CLK8 on either line at tt, and the
       line loses edges from about 0.8 V down. Still open (pending), after three recorded attempts on the line
       (dline notes).
   * - R3
     - With a current linear in vctrl plus a minimum, 0.8 to 1.25 V changes the current by at most 1.56x, so 1.6x
       tuning with a K_DL ratio of 3 is impossible and 600 MHz is out of reach at ss.
     - serious
     - A square-law control device in strong inversion plus the minimum current, which gives about 2x current with
       a K_DL ratio under 3.
     - ``lines`` at tt: 1.49x on the fast line and 1.64x on the slow line, range rows met. The ss and ff figures
       are printed in CI, and the tuning at ss is still short of 1.6x (pending).
   * - R4
     - A line whose shortest delay is beyond 4T/3 keeps the AFLC forcing UP with vctrl at the rail, and the logic
       only acts on a comparator with the PFD in control, so it never switches lines.
     - serious
     - The logic also switches when a comparator stays asserted for 2 ticks while the AFLC forces toward that rail.
     - Not built yet: logic bench and model sweep at 800 MHz from the slow line (pending).
   * - R5
     - Just above 2T at 55 % duty, Q2, Q4 and Q6 are high and Q3 is low, so under and upper decode together and
       the pump currents cancel.
     - serious
     - Under is Q2, Q3, Q4 and Q6 all high, which excludes upper by construction. The model uses the same equations.
     - ``aflc_regions`` (ideal taps) decodes upper at 2.03T and 2.1T at 55 % duty at tt, with no double decode
       (the ss sweep was stopped before those points). The line does not carry those delays yet, so ``regions`` cannot show them driven by dline_pair.
