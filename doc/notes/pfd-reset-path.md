# PFD reset pulse too long with a gated delay chain

The first pfd formed its reset as NOR(up, dn), three delay inverters and a NAND3 with the arming flop and en. In `pfd_transfer` at tt this gave a reset pulse of 310 ps and 0.37 mW, because every sky130 gate on the way costs 40 to 60 ps with its load and the flop and driver stages add four more.

We now drive the flops' clear devices straight from the NOR and bring the arming state in through a separate series PMOS and a parallel NMOS in each precharge stack. The loop is then NOR, clear, flop and three driver stages, and the pulse is 117 ps at tt. Note that the NOR reacts faster when one input settled earlier, so the pulse of the later side shrinks by about 10 ps once the inputs are apart, and the transfer slope near zero offset is about 1.5 instead of 1.
