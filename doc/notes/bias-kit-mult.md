# bias: the kit ignores mult

The first beta multiplier settled at about 0.4 uA with a PTAT drop of 8 mV instead of 75 mV (bias_dc, tt). The 8x core device was written as `w=20 l=1 mult=8`, and the kit's nfet and pfet subcircuits take `mult` as a parameter but do not scale the current with it, so both core devices were equal and the loop had no defined current. A single-device check gave the same drain current with and without `mult=8`.

We now scale every device by total width with `nf` fingers (for example `w=160 l=1 nf=8`). Every block that relies on `mult` for a ratio should be checked the same way.
