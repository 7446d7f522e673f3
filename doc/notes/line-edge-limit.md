# dline_pair: attempts on the longest delay that carries every edge

Each rail of the line is a chain of current-starved inverters whose edges swing slowly. When one phase of the
reference is short against two stage delays, a node has not finished its swing before the next edge arrives, the
short phase shrinks at each stage, and an edge is lost. The line must carry every edge at 45 and 55 % duty up to
D = 1.4T at every corner (snetapclock architecture, section Line, and case R2 of the design review). The `lines`
bench lowers vctrl at a fixed period and prints the largest D/T that still reaches CLK8 (`*_edge_limit_45`,
`*_edge_limit_55`).

The present cell reaches 1.12 to 1.35 (schematic, `lines`, scratch runs b7_tt, b7_ss_125C_1v71 and b7_ff_n40C_1v89,
not kept):

| line and duty | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| fast, 45 % | 1.32 | 1.17 | 1.14 |
| fast, 55 % | 1.25 | 1.28 | 1.12 |
| slow, 45 % | 1.35 | 1.26 | 1.35 |
| slow, 55 % | 1.25 | 1.23 | 1.29 |

## Attempts on record

The scratch runs were not kept. Each holds the fast line at tt on an ideal 1.5 V vreg with an
800 MHz reference and lowers vctrl in steps. The figure is the largest D/T carried before the first lost edge. The
scripts printed their results to the terminal only, so we read the saved waveforms again with the same edge judge.
Runs e5 to e8 each change one thing from e2. The bench runs of `lines` were not kept either.

| run | change | 45 % | 55 % |
|---|---|---|---|
| e1_edge45_tt, e1_edge55_tt | own starving pair for each rail inverter, starving PMOS 8 um | 1.26 | 1.05 |
| e2_edge45_tt, e2_edge55_tt | starving PMOS 12 um | 1.27, no loss down to 0.92 V | 1.06 |
| e5_edge45_tt, e5_edge55_tt | starving PMOS 16 um | 1.24, no loss down to 0.88 V | 1.06 |
| e6_edge45_tt, e6_edge55_tt | cross coupling twice as strong | 1.33 | lost at the first point |
| e7_edge45_tt, e7_edge55_tt | low-threshold rail, entry and coupling inverters (PMOS l = 0.35 um) | 1.21 | 0.96 |
| e8_edge45_tt, e8_edge55_tt | starving devices and replicas four times wider (48 and 24 um) | 1.08 at the last point | 0.85 |
| e3_edge45_tt, e3_edge55_tt | starving devices the size of the inverter, PMOS bodies on vreg | 1.31 | 1.07 |
| ef4_edge45_tt, ef4_edge55_tt | starving 8 and 6 um, PMOS bodies on vreg | 1.34 | 1.06 |
| b1_tt, then b2_tt | entry PMOS 5 to 8 um and input buffer drivers trimmed for duty (`lines`) | 1.30, then 1.32 | 1.05, then 1.23 |
| b4_tt | P and N starving currents from separate control branches (`lines`) | 1.32 | 1.30 |

Four more runs (es0_tt to es3_tt) drove the line from ideal reference edges at 45 % only, with 16 um starving
PMOS. Without cross coupling the limit fell to 1.10, with it the line reached 1.33, a 7 um rail PMOS lost edges at
every point, and a 1.5 um rail NMOS gave 1.22. The duty runs (d1 to d6, e3, e8 and cur) trace the duty along the
line and give no limit. The later scratch runs on the present cell do not touch the edge limit.

Note that b2_tt and b3_tt hold the same cell and read 1.32 / 1.23 and 1.25 / 1.25, because the bench was revised
between them. Differences under about 0.07 between bench runs of that period are not a design effect.

## Why the limit stays short

No change brought either duty to 1.4. Stronger coupling raised the 45 % limit and lost the 55 % case at the first
point. Wider starving devices cut the tuning range, so D never got near the limit (e8), and low-threshold rails
lowered both duties. The 55 % case stayed at 1.07 or below in every scratch run and only rose to about 1.25 once the
input buffer and the entry were trimmed for duty (dline-input-duty). The range needs 110 to 210 ps per stage, and at
that delay the slow edges of a starved inverter on 1.5 V let the short phase shrink below a stage delay within the
eleven stages in every run on record. The limit is open.

On the drawn pair the limit reads 1.246T at tt and 1.233T at ss (`lines` on the extracted pair, scratch runs
r5_lines_ext_tt and lines_head_ss, not kept), as on the schematic.
