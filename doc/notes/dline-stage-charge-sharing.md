# dline_pair: the stage speed comes from the shared virtual rails

In the third pass we tried two stages that keep a starved edge from swallowing a short clock phase. Neither reached
the speed of the second-pass stage, so the cell was left unchanged and both versions stay outside cells/.

- **Starved inverter plus restoring inverter.** Each rail was a starved inverter into an unstarved inverter, and the
  rails crossed in every stage so that a stage still inverted once and the taps still alternated. With every starving
  device fully on (pstarve 0 V, nstarve 1.5 V) and 6 fF on each rail node, a stage took 340 ps with low-threshold PMOS
  of l = 0.35 um, 229 ps with 0.84 um (N) and 1.68 um (standard P) switches and restoring devices, and 124 ps with
  1.5 um and 3 um, of which 70 ps was the restoring inverter
  (four-stage probe, tt). Eight such stages are about 1 ns before any starving, above the 930 to 1000 ps wanted at
  V_hi, so the fast line could not reach 800 MHz.
- **Own starving devices per inverter.** Each rail inverter got its own starving NMOS and PMOS, placed between the
  switch and the output so that the switch recharges the inner node from the rail. With 2 um (N) and 4 um (P)
  devices and four times the replica current, a stage took 260 to 290 ps at pstarve 0.41 V and nstarve 1.19 V
  (four-stage probe, tt). With the second-pass widths of 8 um and 16 um for each inverter and the second-pass
  replica current, the fast line lost the 800 MHz, 45 % duty clock at every vctrl up to 1.25 V (single runs at
  0, 0.8 and 1.25 V, tt). Note that in this order the starving drains load the rail node.

We conclude that most of each fast edge in the second-pass stage is charge stored on the shared virtual rails
(16 um and 8 um of starving diffusion plus both switch sources), which is dumped onto the output when the switch
turns on. The starved current then only recharges the virtual rail before the next edge. This gives the low
unstarved floor, and it also gives the stage its memory of the last edge, which is the pulse loss described in the
duty note. A stage whose edge is set by a true current limit needs several times the second-pass current to reach
the same delay, or a faster restoring path than these sizes give on 1.5 V. This is open.

In the second revision each rail inverter has its own starving pair, with the pair sized for the fully-on floor
rather than as a charge reservoir (dline-shared-virtual-rail). A reservoir three times larger made short phases die
sooner, see dline-duty-pulse-loss.
