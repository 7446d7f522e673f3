# vcmp: regular PMOS loads starve at microamp currents

The first ladder amplifier used sky130_fd_pr__pfet_01v8 for its mirror load and pass device. At tt the kit's regular PMOS needs about 1.25 V of source-gate voltage for 2.5 uA (w=2, l=2), so the mirror load pushed the input pair into triode and the ladder top settled 42 mV under vref (V_hi 1211 mV, V_lo 767 mV in the `vcmp_thresholds` operating point). We moved every analog PMOS in vcmp to pfet_01v8_lvt, which needs about 0.6 V at the same current, and the ladder top now sits within 1 mV of vref at tt. Only the output inverters keep the regular PMOS.
