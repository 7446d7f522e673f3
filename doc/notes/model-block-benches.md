# Block benches that would not converge or settle

Three of the model's block benches failed at first, each on a property of the circuit that the bench had to work
around rather than measure.

- Pump current sweeps with `dc` needed gmin stepping at every point, minutes for each code. The currents now come
  from operating points at codes 0, 1, 3 and 7, which give the base current and each branch, and the ends of the
  pump from a transient ramp at code 0.
- A ramp of vctrl that jumped from VMID to 0 V in one step left about 4 mA flowing in all three pumps for the rest
  of the run. The ramp now runs down from VMID and back up.
- The regulator's operating point with a current load and en high came out at 1.81 V, above the supply, and
  stayed there. The regulator is now enabled at 0.2 µs into a conductance that draws the line's current at 1.5 V,
  and settles for 15 µs; the line benches run on a source at the set point it reaches.
- With a code switched during a transient, the pump's branch took tens of nanoseconds to settle, so the PFD bench
  runs each code from its own operating point.
