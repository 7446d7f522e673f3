# dline_pair: the drawn fast line ran at 531 MHz against 919 MHz on the schematic

Each rail device of the stage is now drawn as five fingers: the starving PMOS 12.8 um, the inverter PMOS 7.5 um,
the inverter NMOS 3.5 um and the starving NMOS 12 um per rail. The schematic gives every rail device with its
fingers (nf=5), so the model bins are those of the drawn devices. The P replica is 3.8 um and the N copy device
3.7 um, and ctl_w and min_w are unchanged. On the extracted pair the fast line at V_hi now reaches 901 MHz at tt,
869 MHz at ss_125C_1v71 and 953 MHz at ff_n40C_1v89 (`pair`), against at least 800 MHz. The price is line
current and control lag, both described below.

## Where the delay went

The first drawn pair took 1884 ps at V_hi at tt (530.9 MHz) and 1874 ps at ss. We ran the extracted netlist in a
scratch copy of the `pair` deck with parts of it removed (tt, V_hi, vreg at 1.5 V):

| netlist | delay at V_hi | unstarved floor |
|---|---|---|
| schematic, no wire | 976 ps | 499 ps |
| extracted, every parasitic capacitor removed | 1151 ps | 516 ps |
| extracted, capacitors on the rail nodes removed | 1137 ps | |
| extracted, capacitors on pstarve and nstarve removed | 1852 ps | |
| extracted, every coupling moved to ground | 1761 ps | |
| extracted, a_k to b_k coupling removed | 1644 ps | |
| extracted, complete | 1884 ps | 845 ps |

The floor is the delay with pstarve at 0 V and nstarve at vreg. Two causes account for the loss:

- About 730 ps comes from the wire on the rail nodes, 8.4 to 9.2 fF each. The coupling between a_k and b_k
  (1.7 fF, the two nodes switch in opposite directions) alone costs 240 ps. The wire on the starving buses costs
  about 30 ps, so the 43 fF there matters for the lag only.
- About 175 ps comes from the devices. The kit's model is binned by finger width, and the drawn 1.5 um N starving
  finger carries 10.0 uA/um at Vgs = 0.8 V against 15.0 uA/um for the single 6 um device of the schematic. The N
  replica was one 2.4 um device (11.4 uA/um), so the N starving current was about two thirds of the schematic's.
  Raising the N branch alone by half took the delay from 1884 to 1635 ps.

The wire also raised the floor from 499 to 845 ps (566 to 960 ps at ss). At 850 MHz at ss the line must run at
1176 ps, so with that floor the starved share could not have reached 0.3 whatever the control current.

## Attempts

Scratch runs scaled the devices of the extracted netlist in place, with the wire kept. The drawn candidates
were extracted from the full pair. The runs were not kept.

| change | corner | delay at V_hi | floor |
|---|---|---|---|
| inverters 1.25x, starving devices 1.5x, N branch 1.5x | tt | 1201 ps | 698 ps |
| as above, inverters 1.5x | tt | 1250 ps | |
| drawn, five fingers, starving fingers P 2.4 and N 1.8 um, control as before | tt | 1476 ps | |
| the same | ss | | 854 ps |
| drawn, starving fingers P 2.56 and N 2.4 um, control as before | ss | 1263 ps | 829 ps |
| as above, control 1.25x, N branch 1.3x | ss | 1114 ps | |
| as above, N inverter fingers 0.85 um | ss | 1112 ps | 759 ps |
| as above, P inverter fingers 1.0 um | ss | 1116 ps | 788 ps |
| N inverter 0.85 um, P starving back to 8 um | ss | | 851 ps |
| N inverter 0.85 um, both starving devices back to 8 and 6 um, two-finger N replica | ss | | 910 ps |
| drawn r1: N inverter 0.85 um fingers, P replica 3.8 um, N copy 3.9 um | ss | 1141 ps | 756 ps |
| drawn r5: P inverter 1.5 um fingers, N inverter 0.7 um fingers, N copy 3.7 um | ss | 1151 ps | 768 ps |

The floor follows the wide P starving device (the rising edge) and the N inverter (the falling edge), while a
wider P inverter only adds load. r1 ran at 877 MHz at ss, but its rails rose 12.9 % slower than they fell at tt,
because the wider N inverter had moved the trip point down. r5 widens the P inverter and narrows the N inverter
to bring the trip point back, for 2 ps at tt and 10 ps at ss.

## Result

Figures on the extracted pair. `lines` was run with the extracted dline_pair in place of its schematic (scratch
runs r5_lines_ext_*, not kept).

| figure | tt | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| `pair` fast_fmax_mhz | 901.3 | 868.9 | 952.6 |
| `lines` range_high (MHz) | 896.8 | 855.5 | 992.6 |
| `lines` range_low (MHz) | 463.4 | 439.9 | 515.9 |
| `lines` overlap (%) | 15.97 | 11.68 | 18.62 |
| `lines` fast starved share | 0.388 | 0.330 | 0.426 |
| `lines` K_DL ratio, worse line | 2.44 | 9.65 | 2.72 |
| `lines` rise/fall, worse line (%) | 1.77 | 16.5 | 9.39 |
| `lines` lag, worse line (ns) | 4.62 | 5.41 | 3.85 |
| `lines` fast line current (uA) | 1408 | 1412 | 1422 |
| `lines` edge limit, worse case | 1.25 | 1.23 | 1.18 |

The K_DL ratio at ss comes from vreg, not from the control. With vreg held at 1.488 V the same two points give
414 ps/V at V_hi and 1211 ps/V at V_lo, a ratio of 2.93, while in `lines` the delay at V_hi - 20 mV came out 11 ps
shorter and K_DL at V_hi fell to 123 ps/V. At tt the held and the regulated runs agree (427 and 438 ps/V). Each
band point runs for four periods only, and the line moves about 1 ps for each mV of vreg at ss, so a vreg about
10 mV apart between the two runs would explain it. The rise and fall mismatch at ss and ff stays open, as before
(line-rise-fall).

## Costs and open points

- The fast line draws 1408 uA from vreg at its 800 MHz lock point at tt, against 786 uA for the schematic without
  wire before this change and a budget of 730 uA. The current follows the charge on the rail nodes, which now
  carry about 10 fF of wire and inverters 1.5x wider than before. The regulator has to supply it.
- The settling after a vctrl step is 3.7 to 5.4 ns on the extracted lines, against 2.2 and 2.5 ns at tt on the
  schematic before the change. The wider starving devices put 1.6x (P) and 2x (N) the gate load on pstarve and
  nstarve, and the replicas did not grow with them. The bus poles do not explain it alone, though: on r1 with
  vreg held at 1.5 V the step settled in 3.17 ns, in 3.33 ns with the P replica and both P control devices
  doubled, and in 2.96 ns with the N replica and the N copy doubled, which also moved the delay. No extracted
  figure from before the change exists, because that line could not run at 800 MHz.
- Without wire, the schematic is much faster than the drawn line. On the schematic the fast line takes 1156 ps
  at vctrl = 0, so it cannot run as slowly as 800 MHz, and the slow line takes 1461 ps at V_lo (684 MHz). `lines`
  on the schematic stops at its lag run, and none of the line budgets can be read there any more. They need the
  extracted pair.
- The stage is 10 um wide and 12 um high as before, and its tracks and stubs lie where they were. The well
  reaches down to 5.75 um, over the wells of the lower-placed inverter PMOS.
