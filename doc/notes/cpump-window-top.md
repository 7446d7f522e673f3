# cpump: UP current lost near the top of the window at ss

`cpump_current` at ss (1.71 V, 125 °C) with the first pump held UP and DN within 5 % of each other only from 0.40
to 1.31 V at code 0 and to 1.23 V at code 1, falling with the code. A scratch sweep at code 7 gave 298 uA of UP
current at 0.40 V, 251 uA at 1.0 V and 182 uA at 1.28 V against 310 uA of DN (19 % apart at 1.0 V, 41 % at 1.28 V).
The node voltages showed where the headroom went at 1.0 V:

- The UP steering switch (lvt PMOS 4 um, L 0.35, shared by all codes) dropped 0.53 V at 250 uA.
- The PMOS cascode bias (a W/L 1 diode at 10 uA) left only 0.13 V across the UP sources at ss.
- The DN side lost 17 % at 0.40 V through its 2 um switch and a sink biased at 0.43 V where 0.25 V does.

A switch that keeps the drop near 0.1 V at 320 uA and 1.28 V needs about 14 um of lvt PMOS, which the PFD's output
drivers cannot swing within its reset pulse (a scratch run reached only 1.28 and 0.51 V on up and upb).

We made three changes:

- I_unit is 10 uA and C_loop 0.25 pF, so I_cp/C_loop and every a(code) stay as before while the largest current
  is 80 uA. The unit is one `.param` in the cell and scales every current-carrying device.
- Each code group has its own steering switches, sized with its current (lvt PMOS 1.1 um, L 0.35, and lvt NMOS
  0.84 um per unit), behind its own drivers. A disabled group holds its switches open.
- The UP sources are 16 um by 1 um and the cascodes 8 um by 0.5 um per unit, biased for about 0.2 V across the
  sources. The DN cascodes are 3 um by 0.5 um per unit, biased for 0.25 to 0.33 V across the sinks.

`cpump_current` now puts the worst UP/DN mismatch from 0.44 to 1.28 V at 0.17 % (tt), 0.60 % (ss) and
0.21 % (ff) over all codes, and UP and DN stay within 5 % over the whole sweep, 0.40 to 1.40 V, at every code and
corner. The comparator window needs no change for the pump.
