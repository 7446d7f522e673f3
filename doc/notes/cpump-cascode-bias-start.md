# cpump: cascode bias with a state of no current

The first pump fed the ncascode diode from a PMOS on pgate, while pgate itself came from the reference branch
through the NMOS cascode on ncascode. With ncascode at 0 V the reference branch carries nothing, pgate sits at vdd
and the ncascode feed is off, so the bias has a second stable state with every current at zero. A DC solve usually
found the right state, but a supply ramp need not.

We now feed the ncascode diode from a copy of the pcascode diode, which takes its 10 uA from nbias alone. Nothing
in the bias depends on the cascodes it sets.
