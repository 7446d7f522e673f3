# cpump: power at code 7

The pump keeps its UP and DN sources on at every code and steers them to the dump between pulses, and in lock
every steering pair of every enabled group switches once a cycle. At 800 MHz and tt it draws 0.65 to 0.68 mW at
code 7 against the 0.50 mW that snetapclock architecture (Blocks) gives it, and 0.32 mW at code 0 (`cpump_static`,
scratch run run_base, not kept). We measured where the current goes and made three attempts on a scratch copy of
the pump. Every figure in this note is a schematic simulation at tt.

## Where the current goes

We gave each class of device in the pump its own supply source and ran the `cpump_static` circuit with vctrl held
at 1.0 V and no phase offset, averaged over the bench's window of three cycles (scratch runs bd_base,
and bd_fine for each driver chain, not kept).

| part | code 0 | code 7 |
|---|---|---|
| reference replica, pcascode and ncascode branches | 28.8 µA | 28.8 µA |
| UP current units | 9.5 µA | 76.1 µA |
| first driver stages (16) | 89.2 µA | 111.1 µA |
| second driver stages | 21.4 µA | 120.7 µA |
| dump follower (10 µA tail, 20 µA sink) | 30.0 µA | 30.8 µA |
| group select, keepers, reset switches | below 0.1 µA | below 0.1 µA |
| total | 178.9 µA (0.322 mW) | 367.6 µA (0.662 mW) |

- The drivers take 232 µA at code 7, which is 63 % of the pump. The first stages of all four groups switch at every
  code, since they are the PFD's equal load. A disabled group's second stages stay still.
- Most of a second stage's charge goes into the gate of its lvt PMOS switch, whose 0.35 µm length is the kit's
  shortest for that device. In the code-2 group the vctrl-side UP gate takes 19 fC a cycle and the vctrl-side DN
  gate 18 fC, of which 4 fC is crossover current on its slow fall.
- What does not switch comes to 136 µA at code 7 (0.245 mW), and 76 µA of it is I_cp itself. For 0.50 mW the
  drivers have to come down from 232 µA to about 142 µA.

## Attempts

Each attempt changes only the scratch pump netlist, and each was run with `cpump_static` and `cpump_current` at tt.
A2 contains A1, and A3 contains A2.

- A1 runs the static branches at half current. The pcascode and ncascode branches carry 5 µA, with their diodes
  made longer (PMOS 1.5/2 µm, NMOS 0.8/4.2 µm) so that both cascode voltages stay within 7 mV of their old values.
  The follower's tail is 5 µA and its class-A sink 10 µA, so the four output copies still run at the mirror's
  current density. A first try that halved the diodes' widths instead left pcascode 56 mV higher, which is 56 mV
  less across the UP sources (scratch run pre_a1_static), and was dropped. A reference replica at half
  size, tried in a screening run, left the UP units 12 % below the DN units.
- A2 adds lighter drivers. In every strong stack of the second stages, the device on the first stage's output is
  0.35 times as wide and the enable device under it four times as wide. The enable gate is static, so its width
  costs no switching charge. Counted by the series widths, the stack keeps about 64 % of its strength. The first
  stages go from 1/0.5 µm to 0.84/0.42 µm and are still equal on every PFD output.
- A3 removes the split branches and their gate-load dummies from A2.

The settling offsets and the power from `cpump_static` are given at vctrl 0.78, 1.00 and 1.26 V. The runs are
scratch runs, not kept.

| pump | scratch run | power, code 0 | power, code 7 | offset, code 0 | offset, code 7 | static_worst_ps |
|---|---|---|---|---|---|---|
| present | run_base | 0.320 / 0.322 / 0.325 mW | 0.654 / 0.664 / 0.677 mW | -0.12 / +2.58 / +9.92 ps | -4.41 / -4.37 / -2.55 ps | 9.92 |
| A1 | a1_static | 0.274 / 0.276 / 0.278 mW | 0.607 / 0.617 / 0.630 mW | -0.08 / +2.61 / +9.97 ps | -4.34 / -4.55 / -2.72 ps | 9.97 |
| A2 | a2_drivers | 0.207 / 0.209 / 0.212 mW | 0.496 / 0.508 / 0.527 mW | -3.00 / +2.48 / +11.60 ps | +0.66 / +1.99 / +3.24 ps | 11.60 |
| A3 | a3_nosplit | 0.203 / 0.204 / 0.206 mW | 0.464 / 0.472 / 0.484 mW | -0.01 / -2.87 / +0.11 ps | -0.30 / -2.35 / +1.32 ps | 2.87 |

The charge per picosecond of phase offset comes from `cpump_static`, and the supply current at 1.0 V and code 7
from the split-supply circuit, in the `bd` part of each run.

| pump | charge per ps, code 0 | charge per ps, code 7 | code 7 supply current | first / second stages |
|---|---|---|---|---|
| present | 24.1 to 24.6 aC/ps | 208.7 to 210.2 aC/ps | 367.6 µA | 111.1 / 120.7 µA |
| A1 | 23.6 to 24.1 aC/ps | 184.2 to 186.7 aC/ps | 341.4 µA | 111.1 / 120.7 µA |
| A2 | 17.4 to 19.5 aC/ps | 122.1 to 127.3 aC/ps | 282.0 µA | 67.7 / 105.4 µA |
| A3 | 14.5 to 14.8 aC/ps | 96.9 to 101.8 aC/ps | 262.2 µA | 68.2 / 84.7 µA |

`cpump_current` gives the same DC figures for all three attempts, since the drivers and split branches do not enter
the sweep (`run_cpump_current` in a1_static, a2_drivers and a3_nosplit, and in base for the present pump).

| pump | I_up / I_dn at 1.0 V, code 0 | code 7 | worst mismatch, 0.44 to 1.28 V | within 5 % |
|---|---|---|---|---|
| present | 9.513 / 9.524 µA | 76.106 / 76.185 µA | 0.170 % | 0.40 to 1.40 V at every code |
| A1 to A3 | 9.497 / 9.508 µA | 75.980 / 76.058 µA | 0.172 % | 0.40 to 1.40 V at every code |

The vctrl leakage and the held pump's offset did not move.

The attempts cost the following.

- A1 saves 0.047 mW and leaves the offsets and the DC currents as they were. The code-7 charge per picosecond falls
  by 11 %, which we have not traced further. The follower is slower. After a forced DN pulse of 7T/8 at code 7 with
  vctrl held, the dump, averaged over a cycle, peaks 82 mV above vctrl (present pump 79 mV) and rings back to
  33 mV below it at about 25 ns, where the present pump swings to 47 mV below at about 19 ns
  (scratch runs kick_a1 and kick_base). The sink of 10 µA now sits below the 19 µA of UP current at
  code 1, which 20 µA covered.
- A2 meets 0.50 mW only at 0.78 V, and draws 0.508 and 0.527 mW at 1.00 and 1.26 V. The code-7 offsets move to
  +0.7 to +3.2 ps. Code 0 at 1.26 V goes from 9.9 to 11.6 ps, a figure that already misses the 3 ps share for
  charge sharing. The charge per picosecond falls to 1.8 to 2.1 times I_cp at code 0 and 1.6 to 1.7 times at
  code 7, which moves the loop gain near zero error. The enable devices grow to 20 µm in the code-2 group. The
  PFD's own supply current falls by 4.3 µA with the lighter first stages.
- A3 meets 0.50 mW at all three control voltages, with 0.464 to 0.484 mW at code 7. Its offsets are the smallest of
  the four pumps (worst 2.87 ps), and its charge per picosecond is 1.5 times I_cp at code 0 and 1.3 times at code 7.
  It drops the current-splitting branches that the architecture names for this pump. The UP/DN mismatch share of
  the static error is then no longer cut to two thirds, so the 0.2 ps at tt and 1.0 ps at ss in snetapclock
  datasheet (Block figures) would become about 0.3 and 1.5 ps against 5 ps. We scaled these after cpump:
  current-splitting branches and did not simulate them.

We have not run any attempt at ss or ff, nor `cpump_loop`, the transistor loop, the agreement bench or mismatch
samples. The UP headroom at the window top at ss (cpump: UP current lost near the top of the window at ss) and the
slower fast edges of A2 and A3 are the first things those runs would have to check.

## Conclusion

We did not reach 0.50 mW at code 7 at tt within the present architecture. A2 comes within 0.03 mW (0.496 to
0.527 mW) and costs 1.7 ps of code-0 offset at 1.26 V, a slower follower and a different charge gain. We reach
0.50 mW with margin only by removing the split branches (A3, 0.464 to 0.484 mW), which also gives the best offsets
we have seen on this pump. That step changes the architecture, and the split branches' mismatch benefit would have
to be given up on purpose. Within the architecture, what remains at code 7 is mostly I_cp and the PMOS switch
gates, and we see no further large step there.
