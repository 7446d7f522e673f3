# ldo: supply ripple through the second stage and the bias

The rebuilt regulator first passed 20 MHz supply ripple almost unattenuated: vdd to vreg was -5 dB at tt and -3 dB
at ss (ac at the supply trough, 0.75 mA, bias on the same supply). Two paths carried it.

- The second stage drove an NMOS sink on the pass gate, so the stage referenced its output to vss while its PMOS
  input and the pass gate were referenced to vdd. Above the loop bandwidth the supply ripple appeared across the
  second stage's PMOS and went straight to the pass gate. We made every stage after the input pair vdd-referenced:
  a PMOS second stage drives a PMOS driver, whose current reaches the pass diode through an NMOS mirror. vdd to
  vreg went to -27 dB with a clean bias.
- vref and nbias carried the ripple of the bias mirrors: vref moved 0.67 mV and nbias 0.79 mV for 100 mV on vdd at
  20 MHz, and vref's DC line sensitivity is also only about -21 dB. A 5 pF MOS capacitor on vref (pole near 0.6 MHz)
  and a 50 kohm, 2 pF low-pass between the nbias diode and the nbias line took nbias to 0.12 mV per 100 mV. A
  capacitor from the core's PMOS gates to vdd made vdd to vreg 4 dB worse, so we left it out.

With both, vdd to vreg at 20 MHz is -40 dB at tt, -38 dB at ss and -41 dB at ff (ac at the trough, scratch deck),
and `ldo_ripple` reads 0.67 mV, 0.94 mV and 0.59 mV peak to peak for 50 mV of ripple, against 5 mV in the budget.
