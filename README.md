# snetapclock

snetapclock is a multiphase delay-locked loop for SKY130 at 1.8 V. It locks a 600 to 800 MHz reference into eight
phases CLK0 to CLK7, spaced one eighth of a period apart, for the fine interpolator of a two-segment TDC. There is no
divider in the loop. Two switchable lines of eight pseudo-differential current-starved stages cover the range, the
fast line for the top of the range and fast corners and the slow line for the rest, and an anti-false-lock
controller (AFLC) keeps the line delay between 2T/3 and 4T/3 before the phase detector takes over.

This is the first cut: every analog block is hand-written SPICE on the kit's devices, and the closed loop locks on
transistors at the typical corner. The logic, the phase-domain model and the drawn line come later.

```
 ref_in ─► inbuf ─┬─► sel ─► [dummy|8 stages|dummy] slow line ─┐  taps t0..t8
                  │   └────► [dummy|8 stages|dummy] fast line ─┴─► tap mux ─► phase_buf ─► CLK0..CLK8 (20 fF each)
                  │                  ▲ vreg 1.5 V   ▲ vctrl                 └► observer buffers ─► pfd, aflc, lock_sampler
                  └─► div8 ─► clk_div ─► logic (not yet written)
 bias ─► vref ─► ldo ─► vreg          pfd ─► cpump ─► vctrl (MIM C_loop) ─► vcmp (hi, lo)
```

## Results

Only `SIGNOFF PASS` from the sign-off command is signed off. The current verdict is `SIGNOFF OPEN`: the rows below
that are not met, and every part not built yet, stand in `signoff/pending`. Every figure comes from the schematic
(no layout is extracted yet) at the typical corner (tt, 1.8 V, 27 °C) unless it says otherwise, and names the bench
that made it. CI runs the same benches at ss (1.71 V, 125 °C) and ff (1.89 V, -40 °C) and prints their figures.

| row | limit | figure at tt | run | status |
|---|---|---|---|---|
| lock_tt | 1 (both lines lock) | 1, fast line at 800 MHz and slow line at 600 MHz | `loop` | met |
| lock | 1 at every corner | 1 at tt and ff, 0 at ss | `loop` | pending |
| static_phase_error | at most 50 ps | 12.0 ps (ss 43.0, ff 25.5) | `loop` | met |
| power | at most 6 mW | 4.87 mW | `loop`, fast line at 800 MHz | met |
| range_low | at most 600 MHz | 519 MHz (ss 511, ff not measured) | `lines` | pending |
| range_high | at least 800 MHz | 1008 MHz (ss 825, ff 1272) | `lines` | met |
| line_overlap | at least 8 % | 26 % (ss 3.8, ff 52) | `lines` | pending |
| phase_spacing, supply_ripple, random_jitter | | not measured | | pending |
| model rows, logic rows | | not built | | pending |

The ss and ff figures come from the same benches in `signoff run` (schematic). At ss the fast line settles with a
42 ps static phase error, outside the 40 ps lock window. At ff the slow line loses the clock at V_lo, so its lowest
frequency is not measured.

The datasheet (`doc/datasheet.md`) has the block figures, the line and loop details and the faults that stay open,
among them a line that loses the clock when its stages get slow.

## Commands

The project needs `signoff` (the sign-off command, which judges every row), ngspice 45, the sky130A kit under
`$PDK_ROOT`, GNU make and Python 3 with the packages in `requirements.txt`. `.ci/run` installs what is missing.

```sh
make loop    # closed transistor loop at tt, both lines; prints lock and phase error, writes doc/plots/lock_transient.png
make test    # unit tests, then signoff run on every configuration in signoff/ and the pending list
```

Other targets run one bench at one corner while designing: `make lines`, `make regions`, `make kick`,
`make block BENCH=pfd_transfer CORNER=ss_125C_1v71` and `make steps` (the loop with behavioural blocks swapped for
transistors one at a time).

## Contents

| folder | holds |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `dll_core.spice`, which joins them |
| `benches/` | the sign-off benches (`lines`, `loop`), the review benches (`regions`, `kick`), the measurement code |
| `benches/blocks/` | block benches, run one at a time |
| `benches/loop_steps/` | the loop decks from behavioural blocks to transistors |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design notes and plots |
| `tests/` | unit tests of the measurement code |
| `model/`, `rtl/`, `tb/` | the phase-domain model, the logic and its benches, not written yet |

The design documents are in `doc/`: `datasheet.md` for the blocks and their figures, `design_review.rst` for the
review findings and the runs that cover them, and `notes/` for each design failure met on the way.
