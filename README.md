# snetapclock

snetapclock is a multiphase delay-locked loop for SKY130 at 1.8 V. It locks a 600 to 800 MHz reference into eight
phases CLK0 to CLK7, spaced one eighth of a period apart, for the fine interpolator of a two-segment TDC. There is no
divider in the loop. Two switchable lines of eight pseudo-differential current-starved stages cover the range, the
fast line for the top of the range and the slow line for the rest, and an anti-false-lock controller (AFLC) keeps
the line delay between 2T/3 and 4T/3 before the phase detector takes over. A small controller in SystemVerilog
(dll_ctrl) sequences the start, picks the line, calibrates the pump code with a kick and watches the lock.

Every analog block is hand-written SPICE on the kit's devices. The loop locks on transistors at tt, ss and ff. The
logic has a self-checking Verilator bench around the loop model and an Icarus reset test, and a phase-domain model
in ngspice co-simulates the logic through d_cosim. The line pair is drawn in Magic from the kit's device generators,
clean in DRC and LVS, and every bench that uses the line simulates its extracted netlist.

```
 ref_in ─► inbuf ─┬─► [dummy|8 stages|dummy] slow line ─┐  taps t0..t8
                  ├─► [dummy|8 stages|dummy] fast line ─┴─► tap mux ─► phase_buf ─► CLK0..CLK8 (20 fF each)
                  │            ▲ vreg 1.5 V   ▲ vctrl                    └► observer buffers ─► pfd, aflc, lock_sampler, edge_div
                  └─► div8 ─► clk_div ─► dll_ctrl ◄── cmp_hi/lo, in_win, late7/3, upper/under, edge_clk
 bias ─► vref ─► ldo ─► vreg          pfd ─► cpump ─► vctrl (MIM C_loop) ─► vcmp (hi, lo)
```

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off, and snetapclock is not signed off. As CI runs it,
`signoff run signoff/snetapclock.toml` ends in

    SIGNOFF OPEN snetapclock (not signed off): 1 passed; open: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals

and `signoff run signoff/dline_pair.toml` in

    SIGNOFF PASS dline_pair: 6 passed; not applicable: lef, rebuilt, goals

Every check that fails is on the pending list: 23 of the 33 spec items are met and ten are not, and the planted
comparator fault is open. The release bars (`--release`) were last run on commit aef7aae, before the line was redrawn,
and ended in `SIGNOFF FAIL` for snetapclock. Every row below that is not met at every corner it names stands in
`signoff/pending` with its figure and the note that records the attempts on it. A row met at tt but missed at
another corner is pending. Every figure that involves the line comes from Magic's extraction of the drawn pair, with
the other blocks as schematics (junction areas and estimated wire loads). Model figures come from the phase-domain
model fitted to block simulations at that corner. The random jitter is an estimate. The figures are from the CI run
of commit 7c9b7d9 (`.ci/run` on a clean clone), but for logic_bench, phase_spacing and random_jitter, whose benches
read the model's parameter files: those come from `make logic` and `signoff sim` of the `spacing` and `jitter`
benches on the files refitted afterwards (`make params`). static_phase_error_mismatch comes from `signoff sim` of the
`offset` bench on commit 3767dc3. The schematic figures before the layout are in the datasheet.

| row | limit | tt | ss | ff | bench, source | status |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 395.9 MHz | 380.7 MHz | 417.2 MHz | `lines`, extracted | met |
| range_high | at least 800 MHz | 1076 MHz | 930.4 MHz | 1291 MHz | `lines`, extracted | met |
| line_overlap | at least 8 % | 22.4 % | 19.5 % | 26.3 % | `lines`, extracted | met |
| range_high_cold (ss, -40 °C, 1.71 V) | at least 800 MHz | | 839.5 MHz | | `lines`, extracted | met |
| range_low_hot (ff, 125 °C, 1.71 V) | at most 600 MHz | | | 562.4 MHz | `lines`, extracted | met |
| range_high_tt_cold (tt, -40 °C, 1.71 and 1.89 V) | at least 800 MHz | 1030 and 1063 MHz | | | `lines`, extracted | met |
| range_low_ff_hot (ff, 125 °C, 1.89 V) | at most 600 MHz | | | 582.4 MHz | `lines`, extracted | met |
| pair_fast_reach (dline_pair alone) | at least 800 MHz | 1090 MHz | 955.9 MHz | 1269 MHz | `pair`, extracted | met |
| lock_tt, lock | 1 | 1 | 1 | 1 | `loop`, extracted | met |
| static_phase_error | at most 50 ps | 25.1 ps | 28.3 ps | 15.9 ps | `loop`, extracted | met |
| static_phase_error_mismatch | at most 50 ps, 20 samples | 47.8 ps (6.5 to 47.8, none over) | | | `offset`, extracted | met |
| power | at most 6 mW at tt | 6.221 mW | 5.947 mW | 6.623 mW | `loop`, extracted | missed at tt |
| supply_ripple | at most 8 ps | 3.73 ps | 5.63 ps | 1.94 ps | `ripple`, extracted | met |
| phase_spacing | at most 15 ps, 20 samples | 35.4 ps (10.4 to 35.4, 13 over) | | | `spacing`, extracted | missed |
| phase_spacing_stretch | at most 8 ps (stretch) | 35.4 ps | | | `spacing`, extracted | printed |
| random_jitter | at most 4 ps rms, estimate | 1.98 ps | 1.88 ps | 2.14 ps | `jitter`, extracted line, model loop | met |
| pole_slowest | f_ref/f_pole at most 50 | 28.7 | 25.3 | 20.2 | `model`, model of the drawn line | met |
| pole_fastest | f_ref/f_pole at least 12 | 16.6 | 15.7 | 7.59 | `model`, model of the drawn line | missed at ff |
| false_lock | 0 | 3 | 3 | 14 | `model`, model of the drawn line | missed |
| false_lock_sweep | at least 30 starts | 32 | 32 | 32 | `model`, model of the drawn line | met |
| lock_time | at most 2 µs | 1.17 µs | 1.23 µs | 1.24 µs | `model`, model of the drawn line | met |
| model_agreement | at most 20 % | 20.1 % | 31.0 % | 39.8 % | `agreement`, model against the transistors | missed |
| logic_bench | 0 failures | 78 of 157 runs | | | `logic`, RTL around the model fitted to the drawn pair | missed |
| logic_reset | 0 unknown outputs | 0 | | | `reset`, RTL in Icarus | met |
| logic_routed | 0 violations | 0 | | | `flow`, routed logic | met |
| logic_setup | at least 0, slow and fast | 0.261 ns | | | `flow`, routed logic | met |
| logic_hold | at least 0, slow and fast | 0.142 ns | | | `flow`, routed logic | met |
| logic_derate | at least 5 % | 5 % | | | `flow`, routed logic | met |

The flow rows are judged once: the `flow` bench times the routed logic at the slow Liberty corner (ss, 100 °C,
1.60 V) and the fast one (ff, -40 °C, 1.95 V) itself, and prints the worse slack of the two. Setup is 0.261 ns at
slow and 2.261 ns at fast, hold 0.367 ns at slow and 0.142 ns at fast.

### Unmet rows

Each stands in `signoff/pending` with its figure, and its note records the attempts on it. The range mend of the
line pair (line-range-crossings note) lowered the power, the pole window at ff and the false locks, and raised
phase_spacing and model_agreement, whose figures before it are given too.

| row | figure | reason | note |
|---|---|---|---|
| power | 6.221 mW at tt (6.453 mW before) | the line stage, widened for the drawn wire, draws about 0.8 mA more through the regulator | power-extracted-line |
| phase_spacing | 35.4 ps (24.2 ps before) | the kit's threshold spread on the short starving devices and the tap gates, with the fast line's 800 MHz lock point now lower in its band (0.94 V at tt) | dline-phase-spacing-mismatch |
| pole_fastest | 7.59 at ff (1.87 before) | no kick reaches 8T/7 within the line's edge limit at ff, so calibration ends at code 7, where the PFD's charge near zero gives a loop gain near 1 | model-loop-gain-overshoot |
| false_lock | 3, 3, 14 (18, 18, 31 before) | starts that lock on the period with cal_fail set, because no kick reaches 8T/7 or the kick falls short of the loop's gain | model-false-lock-calibration |
| model_agreement | 20.1 % at tt, 39.8 % at ff (10.7 % at tt before) | the pump's dump follower rings and shares its offset into each cycle, so a cycle's charge depends on the cycles before it, and the model has one charge per error (at tt its zero is -17.0 ps against the transistors' -6.8 ps); a model of the follower meets tt and ss but raises the false locks, and is left out | model-agreement |
| logic_bench | 78 of 157 runs | the kick measures the pump's DC current while near zero error the PFD and pump deliver several times that, and some kicks or starts go beyond the line's edge limit | logic-bench-open-cases |

The project's own rows for the line's budgets, from `lines` on the extracted pair (the same CI run). The four
missed ones are pending as well:

| row | budget | tt | ss | ff | status |
|---|---|---|---|---|---|
| line_starved_share | at least 0.3 | 0.34 | 0.33 | 0.34 | met |
| line_gain_ratio | K_DL ratio at most 3 | 2.23 | 2.78 | 2.51 | met |
| line_edge_limit | at least 1.4T | 1.22T | 1.19T | 1.14T | pending, attempts in doc/notes/line-edge-limit.md |
| line_lag | at most 1.25 ns | 5.52 ns | 6.34 ns | 5.69 ns | pending, doc/notes/line-control-lag.md |
| line_rise_fall | at most 2 % | 1.27 % | 19.2 % | 11.7 % | pending, doc/notes/line-rise-fall.md |
| line_current | at most 730 µA | 1469 µA | 1481 µA | 1485 µA | pending, doc/notes/line-current.md |

The drawn wire is four times what the schematic had estimated on each rail node, so the stage was made about 1.5
times wider to keep 800 MHz at ss. That costs the power row, the line current and the lag (notes dline-extracted-speed,
power-extracted-line). For the crossings of supply and temperature the P starving devices are twice as wide again,
the N branch's mirror is a low-threshold PMOS, and each control's fixed share has its own gate length (2.4 µm fast,
4.3 µm slow), so that both lines cover 600 to 800 MHz from -40 to 125 °C at 1.71 and 1.89 V (line-range-crossings
note).

The line pair has its own configuration, `signoff/dline_pair.toml`, which judges the drawn pair alone: DRC in the
kit's KLayout deck and Magic's full rules, LVS against `cells/dline_pair.spice`, the capacitance extraction and the
row pair_fast_reach (the fast line at V_hi on vreg at 1.5 V, taps loaded as in dll_core). It ends in
`SIGNOFF PASS` (`signoff run signoff/dline_pair.toml` on commit 2d5e8e4): 1090, 955.9 and 1269 MHz at tt, ss and ff
against at least 800 MHz, 5699 µm² and 1342 fF of wiring. A planted layout slip, the band script leaving out the
last column's two dummy loads, is caught by LVS.

![dline_pair layout](doc/plots/layout_dline_pair.png)

Four more planted faults are patches that `signoff run` applies to a copy. In the CI run of commit 7c9b7d9 three
were caught on the drawn pair: a loop capacitor drawn ten times too long (pole_slowest 99.5 at tt, 92.6 at ss and
98.6 at ff against at most 50), the regulator's decoupling capacitor with a dropped digit (supply_ripple 730, 404 and
1082 ps at tt, ss and ff against at most 8 ps), and the line select left without a reset value (logic_reset). The
fourth, the comparator rule of the design review's case R4 taken out of the logic, takes the logic bench to 80
failures in that run, but stays on the pending list until the bench passes without it.

Other rows of the project's own stay open in the pending list with their figures: the loop's overshoot at the
calibrated code (loop_ringing), the PFD and pump's charge near zero against their DC current (pfd_charge_gain), the
pump's charge sharing (cpump_charge_sharing), the pump's and the PFD's power against their budgets (cpump_power,
pfd_power), two crossings of the ranges (crossing_range, crossing_pfd_arming) and the CPU time of CI (ci_cpu). The
pump's power and the PFD's charge near zero each have three attempts on the schematic at tt (cpump-power and
model-pfd-charge-gain notes). Taking the pump's split branches out meets 0.5 mW (0.464 to 0.484 mW at code 7) and
lowers the charge gain to 1.9 to 2.4 times I_cp, but it was run at tt alone and not in the loop, so it is not in this
release. The loop's ringing has no recorded attempts.

### Range at the crossings

CI judges the range at the three corners and at five crossings: ss at -40 °C and 1.71 V, tt at -40 °C, and ff at
125 °C. `make crossings` runs the lines bench at every crossing of tt, ss and ff with 1.71 and 1.89 V and -40 and
125 °C. On commit 2d5e8e4 (extracted pair) the fast line reaches at least 839.5 MHz at V_hi (ss, -40 °C, 1.71 V), the
slow line at most 582.4 MHz at V_lo (ff, 125 °C, 1.89 V), and the lines overlap by at least 14.8 % at every
crossing. The table of all twelve is in the datasheet. At ff and 125 °C the fast line's band starts above 800 MHz,
and the slow line serves 800 MHz there (row crossing_range). The loop itself has not been run at the crossings.

The plots in `doc/plots` are the tuning curves of both lines at every corner and the lock transient at every corner
(both on the extracted pair), the phase noise by source (the jitter estimate), and the layouts of the line pair and
of the routed logic.

The datasheet (`doc/datasheet.md`) has every block, line, loop, logic and model figure with its run, and the design
review (`doc/design_review.rst`) the test that covers each finding. `doc/notes/` keeps a note for each design failure
met on the way and for each attempt at a row still missed.

## Commands

The project needs `signoff` (the sign-off command, which judges every row), ngspice 45, Magic, Netgen, KLayout,
Verilator, Icarus Verilog, g++, OpenROAD, Yosys and the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with the packages in
`requirements.txt`. `.ci/run`
installs what it can and stops with a message for a tool it cannot. Since the benches simulate the drawn pair it
takes about an hour on 8 cores. The CI run of commit 7c9b7d9 took 64 minutes on 8 cores beside other simulations
and counted 22 502 s of CPU as the benches count it (22 628 s of user and system time), far more than the
180-minute CPU budget (ci-cpu-time note, row ci_cpu). `.ci/run` prints each bench's CPU time at
the end.

```sh
make loop    # closed transistor loop at tt, both lines; prints lock and phase error, writes build/lock_transient_tt.png
make test    # unit tests, then signoff run on every configuration in signoff/ and the pending list
```

`make layout` draws the line pair into `build/gds/dline_pair.gds` (3 s) and `make layout_plot` renders
`doc/plots/layout_dline_pair.png`; `make test` draws it first. Other targets run one bench at one corner while
designing: `make lines`, `make crossings` (the lines bench at every crossing of supply and temperature),
`make logic`, `make reset`, `make params`
(refits the model's parameter files, which the logic bench reads), `make regions`, `make kick`, `make ringing`,
`make block BENCH=pfd_transfer CORNER=ss_125C_1v71`, `make steps` (the loop with behavioural blocks swapped for
transistors one at a time), `make jitter`, and `make flow` (the logic through the OpenROAD flow, into `build/flow`).
`make tuning`, `make transients`, `make phase_noise`, `make layout_plot` and `make flow_plot` draw the plots in
`doc/plots`.

## Contents

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `dll_core.spice`, which joins them |
| `layout/` | the Magic scripts that draw dline_pair (`make layout`), and the plot script |
| `benches/` | the sign-off benches (`lines`, `loop`, `ripple`, `spacing`, `jitter`), the review benches (`regions`, `kick`, `ringing`), the measurement code; `benches/blocks/` the block benches; `benches/loop_steps/` the loop from behavioural blocks to transistors |
| `rtl/`, `tb/` | dll_ctrl, its Verilator bench and its Icarus reset test |
| `flow/` | the OpenROAD flow of dll_ctrl (configuration, SDC, hooks) and the `flow` bench that times its routed layout |
| `model/` | the phase-domain model, its fit to the block benches, its parameter files and the agreement bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, model description, design notes and plots |
| `tests/` | unit tests of the measurement and model code, test cases and the planted faults |
