# ldo: operating point with the divider at 500 V

After the regulator was rebuilt, its operating point at tt settled with the feedback tap at -538 V and vreg above
vdd, in every deck that started from a DC solution with the regulator enabled (a transient from a disabled start
was fine). The kit's xhigh_po model scales its body resistance by a voltage coefficient that goes to zero and
then negative at a few hundred volts, so a chain of xhigh_po units has solutions with absurd node voltages and
almost no current, and ngspice's gmin stepping landed on one of them. The first regulator escaped by chance.

We drew the divider and the zero resistor in high_po, whose model is linear. The operating point now converges to
the right solution at every corner and crossing. The same fault hit the bias reference (bias-reference-slope).
