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
- With the lock sampler hanging on the phase buffers (observer skew bench, and dll_core with aflc_en low), the default
  solver's operating point put the poly resistors of the sampler's window delay at 1e15 V and the transient
  stopped. KLU finds the right point; the benches that carry the sampler, and the line benches for speed, run on it.
- With the core's tap wires, the old slow line at tt carried no edge at V_lo at 45 % duty, at any period. The edge
  bench now holds a line that cannot reach 1.4 periods at V_lo, and one that carries nothing there at its lock point.
- After a line had lost edges for a while, pairing each CLK0 edge with the CLK8 edge nearest its last delay took the
  edge of the next launch once the line resumed, one period too long. Pairing now starts afresh from the expected
  delay after a missing edge.
