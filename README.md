# snetapclock

snetapclock is a multiphase delay-locked loop for SKY130 at 1.8 V. It locks a 600 to 800 MHz reference into eight
phases CLK0 to CLK7, spaced one eighth of a period apart, for the fine interpolator of a two-segment TDC. There is no
divider in the loop. Two switchable lines of eight pseudo-differential current-starved stages cover the range, the
fast line for the top of the range and the slow line for the rest, and an anti-false-lock controller (AFLC) keeps
the line delay between 2T/3 and 4T/3 before the phase detector takes over. A small controller in SystemVerilog
(dll_ctrl) sequences the start, picks the line, calibrates the pump code with a kick and watches the lock.

Every analog block is hand-written SPICE on the kit's devices. The loop locks on transistors at tt, ss and ff. The
logic has a self-checking Verilator bench around the loop model and an Icarus reset test, and a phase-domain model
in ngspice co-simulates the logic through d_cosim. The line is not drawn yet.

```
 ref_in ─► inbuf ─┬─► [dummy|8 stages|dummy] slow line ─┐  taps t0..t8
                  ├─► [dummy|8 stages|dummy] fast line ─┴─► tap mux ─► phase_buf ─► CLK0..CLK8 (20 fF each)
                  │            ▲ vreg 1.5 V   ▲ vctrl                    └► observer buffers ─► pfd, aflc, lock_sampler, edge_div
                  └─► div8 ─► clk_div ─► dll_ctrl ◄── cmp_hi/lo, in_win, late7/3, upper/under, edge_clk
 bias ─► vref ─► ldo ─► vreg          pfd ─► cpump ─► vctrl (MIM C_loop) ─► vcmp (hi, lo)
```

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off. The verdict today is `SIGNOFF OPEN`: every row below
that is not met at every corner it names, and every part not built yet, stands in `signoff/pending` with its figure.
A row met at tt but missed at another corner is pending. Transistor figures are from the schematic, with junction
areas and estimated wire loads; no layout is extracted yet. Model figures come from the phase-domain model fitted to
block simulations at that corner. Each figure names the bench; the same benches run in `signoff run` in CI. The runs
quoted were made outside CI on the same cells: `lines` in /work/runs/line/b7_<corner>, `loop` in
/work/runs/lead2/loop_<corner>, `ripple` in /work/runs/cross2/ripple_<corner>, `model` and `agreement` in
/work/runs/model3/final_model_<corner> and final_agree_<corner>, `logic` in /work/runs/lead2/logic_final2. The line, loop,
ripple and block runs precede one change, a reverse-biased junction on the bias cell's PTAT node that moved no bias figure at tt, ss or ff
(bias-ptat-node-clamp note).

| row | limit | tt | ss | ff | bench, source | status |
|---|---|---|---|---|---|---|
| range_low | at most 600 MHz | 456 MHz | 412 MHz | 549 MHz | `lines`, schematic | met |
| range_high | at least 800 MHz | 916 MHz | 874 MHz | 1106 MHz | `lines`, schematic | met |
| line_overlap | at least 8 % | 16.7 % | 13.6 % | 19.0 % | `lines`, schematic | met |
| lock_tt, lock | 1 | 1 | 1 | 1 | `loop`, schematic | met |
| static_phase_error | at most 50 ps | 17.1 ps | 19.9 ps | 6.4 ps | `loop`, schematic | met |
| power | at most 6 mW at tt | 5.01 mW | 4.78 mW | 5.27 mW | `loop`, schematic | met |
| supply_ripple | at most 8 ps | 1.73 ps | 1.39 ps | 2.97 ps | `ripple`, schematic | met |
| pole_slowest | f_ref/f_pole at most 50 | 34.7 | 34.1 | 4.75 | `model`, model | met |
| pole_fastest | f_ref/f_pole at least 12 | 20.3 | 18.3 | 1.30 | `model`, model | pending |
| false_lock | 0 | 3 | 4 | 8 | `model`, model | pending |
| false_lock_sweep | at least 30 starts | 32 | 32 | 32 | `model`, model | met |
| lock_time | at most 2 µs | 1.28 µs | 2.35 µs | 1.35 µs | `model`, model | pending |
| model_agreement | at most 20 % | 15.8 % | 27.7 % | 22.1 % | `agreement`, model against schematic | pending |
| logic_bench | 0 failures | 77 of 157 runs | | | `logic`, RTL around the model | pending |
| logic_reset | 0 unknown outputs | 0 | | | `reset`, RTL in Icarus | met |
| phase_spacing | at most 15 ps | not built | | | needs the drawn line | pending |
| random_jitter | | not built | | | comes after the layout | pending |
| logic_routed, logic_setup, logic_hold, logic_derate | | not built | | | the logic has not been through the flow | pending |

The project's own rows for the line's budgets, from `lines` (schematic):

| row | budget | tt | ss | ff | status |
|---|---|---|---|---|---|
| line_starved_share | at least 0.3 | 0.49 | 0.44 | 0.49 | met |
| line_gain_ratio | K_DL ratio at most 3 | 2.41 | 2.57 | 2.87 | met |
| line_edge_limit | at least 1.4T | 1.25T | 1.17T | 1.12T | pending, attempts in doc/notes/line-edge-limit.md |
| line_lag | at most 1.25 ns | 2.58 ns | 3.04 ns | 2.35 ns | pending, doc/notes/line-control-lag.md |
| line_rise_fall | at most 2 % | 1.56 % | 15.8 % | 6.81 % | pending, doc/notes/line-rise-fall.md |
| line_current | at most 730 µA | 906 µA | 905 µA | 896 µA | pending, doc/notes/line-current.md |

Three planted faults, each a patch applied by `signoff run` to a copy: a loop capacitor drawn at the wrong length
(caught by pole_slowest: 115 at tt against 34.7), the regulator's decoupling capacitor with a dropped digit (supply_ripple: 686 ps at tt
against 1.73 ps), and the line select left without a reset value (logic_reset). A fourth, the comparator rule of the
design review's case R4 taken out of the logic, adds the R4 and warm-start cases to the logic bench's failures, but it stays
on the pending list until the bench passes without it.

The datasheet (`doc/datasheet.md`) has every block, line, loop, logic and model figure with its run, and the design
review (`doc/design_review.rst`) the test that covers each finding. `doc/notes/` keeps a note for each design failure
met on the way and for each attempt at a row still missed.

## Commands

The project needs `signoff` (the sign-off command, which judges every row), ngspice 45, Verilator, Icarus Verilog,
g++, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with the packages in `requirements.txt`. `.ci/run`
installs what it can and stops with a message for a tool it cannot. On 8 cores it takes about 39 minutes and 230
minutes of CPU, over the 180-minute budget (ci-cpu-time note); it prints each bench's CPU time at the end.

```sh
make loop    # closed transistor loop at tt, both lines; prints lock and phase error, writes build/lock_transient_tt.png
make test    # unit tests, then signoff run on every configuration in signoff/ and the pending list
```

Other targets run one bench at one corner while designing: `make lines`, `make logic`, `make reset`, `make params`
(refits the model's parameter files, which the logic bench reads), `make regions`, `make kick`, `make ringing`,
`make block BENCH=pfd_transfer CORNER=ss_125C_1v71`, `make steps` (the loop with behavioural blocks swapped for
transistors one at a time), `make tuning` and `make transients` (the plots in `doc/plots`).

## Contents

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `dll_core.spice`, which joins them |
| `benches/` | the sign-off benches (`lines`, `loop`, `ripple`), the review benches (`regions`, `kick`, `ringing`), the measurement code; `benches/blocks/` the block benches; `benches/loop_steps/` the loop from behavioural blocks to transistors |
| `rtl/`, `tb/` | dll_ctrl, its Verilator bench and its Icarus reset test |
| `model/` | the phase-domain model, its fit to the block benches, its parameter files and the agreement bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, model description, design notes and plots |
| `tests/` | unit tests of the measurement and model code, test cases and the planted faults |
