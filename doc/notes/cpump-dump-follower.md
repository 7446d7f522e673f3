# cpump: dump follower offset

The dump node takes the UP and DN currents while they are steered away from vctrl, and every switch edge moves the
common node of a steering pair by the difference between dump and vctrl. That charge lands on vctrl at each turn-on,
from both pairs with the same sign, so the follower's error is a static phase error of about (C_up + C_dn) times
the offset divided by I_cp.

The first follower was a five-transistor stage with its output device diode-connected at the dump. It sat 13 to 22 mV
above vctrl with no load and moved 45 mV per 10 uA of UP and DN mismatch (scratch runs, all three corners), since
its output impedance is one over the input pair's gm.

The follower is now two stages: an lvt NMOS pair with an lvt PMOS mirror, and an lvt PMOS output of four mirror
copies with a 20 uA sink, compensated with 0.2 pF from the first-stage output to the dump. The output copies run
at the mirror's current density, which removes the systematic offset. From 0.7 to 1.3 V at every corner the dump
is within 0.2 mV of vctrl with no load and moves 1.6 mV per 10 uA.

The sink is class A. A DN pulse with no UP (a kick, or forced DN) pushes the UP current into the dump, and above
20 uA the dump rises until the UP sources collapse. Near 20 uA (code 1 held in DN) the follower's output device is
almost off and the dump relaxes with a period of about 90 ns (scratch transient at tt). We have not measured how a
kick's excursion disturbs the first PFD cycles after it.
