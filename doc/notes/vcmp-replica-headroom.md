# vmid replica: push gate headroom and output mismatch

The vmid buffer servoes a replica of its class-AB output pair, and the replica's push gate sits at vmid plus the gate-source voltage of a body-biased NMOS, about 1.58 V at tt. We first drove that gate directly from the amplifier's mirror output. With only 0.22 V across the output PMOS of the mirror, it carried 10 % less than its diode, and the replica settled 10 mV under VMID at tt (operating point of `vcmp_thresholds`). A full-unit tail did not help, because the error came from the mirror, not from the gain. We now let the amplifier steer the current of the pgen diode that feeds the replica, so the amplifier output sits near 1.2 V and the push gate is driven by a plain current source. The replica then sits within 1 mV of VMID at tt and ff.

A native sky130_fd_pr__nfet_03v3_nvt push device was tried to lower the push gate to about 1.0 V. Its drain-induced barrier lowering at l=0.5 made the output device carry 23 uA against 2 x 2.2 uA in the replica, and vmid settled 110 mV high at tt, so we kept the lvt device.

With l=0.5 on the pull side the output still sat 7 mV under the replica, because the output PMOS sees about 1.0 V of drain voltage against 0.45 V in the replica. Lengthening both pull devices to l=1 brought vmid to within 2 mV of VMID at tt (`vcmp_vmid`).
