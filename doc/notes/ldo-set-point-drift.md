# ldo: set point drift with temperature was an unloaded regulator

A design review of the first loop reported vreg at 1.540 V at ff, 1.556 V at tt and 1.687 V at ss, read from the
operating point of the `lines` threshold deck. That deck has no line on vreg. With the first regulator loaded by
an idle line, vreg read 1.511 V to 1.523 V, and vref moved only 20 mV (1.5 %) from -40 to 125 C (bias_dc at tt
with the temperature swept). The drift came from the regulator, which cannot sink current: its lvt pass device
and the leakage of its driver mirror, multiplied 20 times into the pass device, fed more current than the 3 uA
divider could take, so an unloaded vreg floated up, most of all at 125 C.

We fixed both ends:

- The pass device and its driver are regular-threshold PMOS, which leak under 1 nA at 125 C where the lvt pass
  device leaked 50 uA (ff, 125 C, 1.71 V). The divider draws about 5 uA.
- Unloaded, vreg now reads 1499.7 mV at tt, 1487.8 mV at ss, 1518.1 mV at ff, 1486.7 mV at ss -40 C and 1500.8 mV
  at ff 125 C 1.71 V (operating point, scratch deck), within 1.2 % everywhere.
- vref's PTAT and V_BE slopes now cancel (bias-reference-slope), so what remains is the process spread of vref.
