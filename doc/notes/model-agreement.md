# Model against transistors on the phase step

The `agreement` bench runs the transistor core (dll_core, fast line, 800 MHz, code 1, controls held) and the model
through the same phase step and kick, and takes the largest difference of CLK8 - CLK0 - T over the step as a
percentage of the step. The first model missed the limit of 20 % at tt by a wide margin. We record below what the
transistor loop did that the model did not, and what each attempt gave. Figures are at tt. The work was done on
the line and pump of the first closed loop, held fixed in a copy of the cells ("frozen"), and then checked on the
second revisions of the line and pump as they came in.

| attempt | circuits | step error |
|---|---|---|
| first model | first loop, old regulator | 30.9 % |
| first model | first loop, regulator that dips 27 mV on a resume | 23.0 % |
| tap wires, charge law, observer skew, two lags in series, loop enabled after the creep | frozen | 4.5 % |
| kick width and kick loss added, lock bench without the receivers, KLU | frozen | 6.4 % |
| observer skew from the real line and receivers (6.2 ps) | frozen | 8.3 % |
| the same model | second line, old pump | 13.7 % |
| the same model | second line, second pump (10 µA unit, 0.42 pF), charge law to ±40 ps | 17.8 % |
| charge law at the lock point's vctrl, codes 0, 1 and 7, measured to ±90 ps | second line and pump | 15.3 % |

## What the transistor loop does

- The line in dll_core was 50 ps (4 %) slower at the same vctrl than in the model's line bench. dll_core puts 4 fF of
  wire on every tap, and the bench had none. Each tap's multiplexer loads its stage more with the wire, and the
  nine wires together added 56 ps in a bench at 0.995 V.
- The line is also a little faster with the reference period equal to its delay than at the 1.15 times longer
  period of the tuning ramps: 1205 ps at 1.25 ns against 1222 ps at 1.38 ns, without wires.
- The PFD compares the observer taps, and obs8 - obs0 runs 6 to 9 ps longer than CLK8 - CLK0, from their loads.
- The PFD and pump charge per cycle is not linear in the error. At code 1 it rises by about 100 µA per second of
  error beyond 15 ps on either side and by about 180 µA within 10 ps, and crosses zero near +9 ps at the observer
  taps. The first cycle after a change of error still carries part of the charge of the one before.
- The line answers a step of vctrl through two lags in series, about 0.5 ns and then 4.4 ns on the old line, so its
  delay starts slowly. One lag, or a fast lag in parallel with a slow one, misses the start of the step by 10 to
  20 ps.
- After it starts passing edges the line creeps 30 to 60 ps slower over about 15 ns. The old bench stepped at 18 ns,
  with the loop still chasing that creep, so the transistor's static error was 14 ps against the model's 7.5 ps.
- A kick delivers 13 % less charge than I_dn times T - D/8: the aflc's pulse is 26 ps short, and the pump loses
  about 100 ps at code 1 while its DN branch starts.

## Attempts

The three attempts named after the first model were these.

1. The PFD offset at the code the loop uses. The first model already measured code 1 directly; its offset (7.5 ps)
   was still 6.5 ps from the transistor's static error, because of the creep and the observer skew above, not the
   code. It stays a measured zero of the charge law.
2. A two-pole lag fitted from the tuning ramps. The ramps give only the sum of the lags (4.2 ns), which is all a
   symmetric ramp can show. The lags now come from a charge step on the core's vctrl node at the lock point,
   fitted as two lags in series together with the point of its flight at which an edge reads the line. Fed with
   the transistor's own vctrl, the old line's model follows the transistor within 3.5 ps over the step, against
   8.6 ps for one lag of 4.2 ns; the second line is followed within 8 ps reading a quarter of the way, against
   21 ps reading halfway.
3. C_loop from the charge step itself. The transistor's vctrl fell 70 mV on the step charge against the model's
   73 mV on the old pump, and 107 against 108 mV on the second pump at ss, so the capacitance from .ac was right.
   The lock bench now takes c_loop from its own charge pulse, with the line running (443 fF against 440 fF from
   .ac at ss). With the charge law, the observer skew and that capacitance, the old pump's vctrl change in each
   cycle after the step is predicted within 0.5 mV (about 3 ps of error).

The model changes that made the difference are the tap wires in every line bench, the lock bench that anchors the
tuning table at the band end in the core's wiring, the charge law by code against the error at the observer taps,
and the two lags in series.

On the new pump the largest error moved to the end of the recovery, where the transistor delivers 1 to 1.5 fC
more per cycle at errors of 10 to 30 ps than the charge law of the PFD bench, and at the start, where it delivers
more at 60 to 90 ps. Between the two it delivers less. The pump's charge of a cycle depends on several cycles
before it (at code 7 the first and second cycles of a level differ by up to 2.6 fC), which the model, with one
charge per error, does not have.

## The bench and the figure

The figure is defined as before: the largest |model - transistor| of CLK8 - CLK0 - T over the edges launched from
one period before the step to the kick, as a percentage of the transistor's step. Two things around it changed,
for the reasons given.

- The model's delay for an edge is read a fitted fraction of the edge's flight after its launch (lag_fast_read), not
  at its launch. A transistor edge sees the stages as they are while it travels, and the lock bench fits the lags
  and that fraction together; read at launch, the model would run up to a period ahead of every transistor edge
  on the step's rising side. The old line read halfway; the second line reads a quarter of the way.
- aflc_en is held low for the first 12 cycles, so the line creeps out before the loop runs, and the step and kick
  come at cycles 20 and 40. The creep is a start-up transient that would otherwise sit in the static error at the
  step. The model has no creep and is enabled at the same time.

## Pump with memory, and ss_125C_1v71

The limit is still missed at ss_125C_1v71. We compared the change of vctrl in each cycle after the step, transistors
against the model, on the same run (ss, code 1). In the first four cycles, at errors of 73 to 99 ps, the transistor's
vctrl rises by 13.6, 13.5, 11.8 and 9.7 mV, where the model's law gives 9.2, 8.9, 8.4 and 8.0 mV. At 62 to 37 ps it
rises by only 5.3 to 1.5 mV against the law's 6.7 to 4.3 mV, and at 31 to 22 ps by 2.8 to 4.6 mV again, against 3.0
to 1.8 mV. The charge of a cycle is not a function of its error: the pump remembers the large pulses after the step
for several cycles. The step (108 against 112 mV of vctrl) and thus c_loop agree. The model's static error before
the step is 11.5 ps against the transistor's 4.5 to 8.5 ps, which wander inside a stretch of the law near zero where
the charge hardly changes.

Further attempts, each judged on one transistor run per corner (a scratch script, agree_offline.py, ran the model
step again on other parameters against the transistor runs first_agree_tt and first_agree_ss_125C_1v71, none of them
kept; the first row at ss is the bench's own figure with that law). A bench run starts the
transistors at the model's lock point, so its own figure differs a little from the offline one:

| PFD law | tt | ss |
|---|---|---|
| one pass from the late side, 40 ps tap edges (as before) | 17.5 (15.8 in its own run) | 27.7 |
| the same with the observer taps' edges (172 ps from 20 to 80 % at ss) | 20.3 | 25.9 |
| mean of a pass from the late side and one back, observer taps' edges | 35.5 | 29.2 |
| mean of both passes, 40 ps tap edges | 33.2 | |

The pass from the late side is the one the transistor loop follows after a late step, and the observer taps' slow
edges help at ss but not at tt, so the model keeps the pass from the late side with 40 ps edges. With it the bench
gives 15.8 % at tt, 27.7 % at ss and 22.1 % at ff_n40C_1v89 (scratch runs final_agree_*, not kept). The mean of both
passes gives the pole rows their current (see the note on the PFD's charge gain). A model of the pump's memory, a
state that carries part of each cycle's charge into the next several, is the remaining step at ss.

## The dump follower, after the range mend

With the fast line's lock point moved to 0.95 V at tt by the range mend, the CI run of commit 7c9b7d9 gave 20.1 % at
tt, 31.0 % at ss and 39.8 % at ff. The charge law was already measured at the new lock point (the PFD run holds
vctrl where the fast line's table gives 800 MHz, 0.9525 V at tt), so the point of the law was not the cause. What is
off is the pump's memory:

- The pass from the late side reads each level after two cycles, still carrying the charge of the large late
  errors before it: at -4 to +12 ps it gives +0.2 fC a cycle, where the same pump held at each error for eight
  cycles gives -0.2 to +0.4 fC. Its zero, -17.0 ps, lies 10 ps from the transistors' -6.8 ps, which were still
  drifting by about -0.3 fC a cycle when the step came.
- The memory is the pump's dump node. A run of the PFD and pump with v(dump) recorded (scratch runs of the model's
  PFD deck on commit 0c93b78, schematic pump, tt) shows the dump falling 40 mV behind a vctrl that rises 10 mV a
  cycle and overshooting it by 30 mV when vctrl stops, ringing at about 40 MHz and decaying in 30 to 45 ns. Each pump
  charge into vctrl is taken from the dump, and each switch edge shares the dump's offset into vctrl: a fit of each
  cycle's charge as law(error) + share * (v(dump) - v(vctrl)) leaves 0.08 fC rms of 1 fC, with 24 fF of share at code
  1 (11 fF at code 0, 93 fF at code 7). In the agreement step the transistor's charge per cycle dips to 0.7 fC
  halfway through the recovery and comes back to 2 fC at 20 to 30 ps, which no law of one charge per error gives.

### Attempts

The first two were judged on the transistor run of `signoff sim` of `agreement` at tt on commit 0c93b78 (20.12 %,
the same as CI), with the model alone run again on other parameters by a scratch script; the third ran the benches.
None of the runs is kept.

1. Laws without memory from holds of eight cycles at each level: the last cycle of each hold gives 46.0 %, the mean
   24.6 %, the first 25.0 %. They put the zero near the transistors' but lose the end of the recovery, where the
   transistors overshoot.
2. The dump's offset as a second-order response to the pump's charge alone, fitted as a recursion from cycle to
   cycle, with the law fitted without memory: 20.8 %. It follows the pump's pulses but not the agreement step,
   whose ideal source moves vctrl without the pump and so leaves the dump behind by the whole step.
3. The dump's offset s as a response to the slope r of vctrl and to the pump current i, s = (-(p + g) r + (y1 p + y0)
   i) / (p^2 + 2 alpha p + w0^2), shared into vctrl through a capacitance by code in every cycle whose pump switches,
   in the ngspice model and in the logic bench's loop. A second PFD run at each measured code (ideal charge steps of
   20 fC on vctrl at zero error, then six cycles at each of +-4, +-12, +-20, +-40 and +-90 ps, with v(dump)) fits the
   law without memory, the share and the response together; at tt the fit gives a ring of 40.8 MHz and a decay of 32
   ns (mean of codes 0, 1 and 7; 43 ns at code 1 alone). `signoff sim` of `agreement` at each corner, on commit
   0c93b78 with the change applied in a scratch worktree (not committed; the model against the transistor loop on the
   extracted pair): 18.36 % at tt, 17.59 % at ss, 27.44 % at ff (before the share was limited to the kicked cycle
   among the kick's cycles, which moves ff by 0.13 % and tt and ss by at most 0.01 % in a rerun of the model).
   `signoff sim` of `model` at each corner, the same way (model of the extracted pair): pole_fastest 16.59, 14.2 and
   7.589, pole_slowest up to 35.93, lock_time up to 1.453 µs, and false_lock 13, 14 and 14 against 3, 3 and 14. That
   worsens a listed miss by far more than a tenth, so the change is left out. The logic bench was not run on it.

Two variants of the third attempt were run on the model alone at tt on the same parameters (scratch script, whose
base count is 15 where the bench gave 13): the share in the PFD's cycles only gives 8 false locks, and no share at
all (the law without memory alone) 7; at ss the law alone gives 10. The false locks come with the law without
memory itself: starts that end locked at code 7 with cal_fail set at D/T 0.988, and starts at 600 MHz that end at
D/T 1.047 or stop at the edge limit. The kick figures of the third attempt: the model's kick rise is 44 ps against
the transistors' 49 ps at tt, 42 against 31 ps at ss and 45 against 67 ps at ff; with the share in every cycle of
the kick it was 25 ps at tt, and with none 73 ps.

At ff the transistor loop falls from 45 to -14 ps in the last five cycles of the recovery and the third attempt's
model from 24 to 8 ps: the dump rings harder there than the response fitted at the lock point's vctrl (0.83 V).
The model stays as it was; the row stands unmet at tt with 20.1 %.
