# dline_pair: the fast line draws about 0.9 mA at 800 MHz against 0.73 mA

The budget gives the line 1.10 mW from vreg at 800 MHz, about 0.73 mA at 1.5 V. Most of the current charges the
rail nodes once a period: each of the 22 switching nodes of the selected line carries the next inverter's gates
(5 um standard PMOS and 2.2 um NMOS), its own drains, the coupling pair, two tap gates and the wire, about 25 fF,
which gives about 0.65 mA at 800 MHz. The starving replicas add their static current, which the control lag sets
(dline-control-lag).

We recorded three attempts (fast line at its 800 MHz lock point, tt):

| attempt | current | what it cost |
|---|---|---|
| stage scaled to 0.6 (3 um PMOS, 1.1 um NMOS) | 0.70 mA at 1.35 ns, about 0.78 mA at 800 MHz | unstarved delay 21 % longer, the range at ss is lost |
| dummy tap loads made static gates instead of switching gates | 0.80 mA, from 0.90 mA | none |
| P replica at 0.4 of a starving device instead of 0.63 | 0.82 mA | settling of vctrl steps 4.2 ns instead of 2.2 ns |

The cell keeps the stage size the range needs and the replica current the lag needs, and draws 0.90 mA at 800 MHz
at every corner (`lines`, `fast_vreg_current_ua`). The miss is about 0.25 mW. This is open.
