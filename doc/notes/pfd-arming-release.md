# PFD arming released too late at ss

The PFD was held in reset by NAND(arm, en), with arm taken from the clk4 flop through an inverter. In `pfd_transfer` at ss, 125 C and 1.71 V the release took longer than a quarter period after the clk4 edge, so at a line delay of 0.4T the first fb edge was missed and the PFD started with an UP pulse, the wrong pairing. The same deck passed at tt.

The flop's inverted output now drives the precharge and clear devices of both PFD flops directly, with larger devices in its last stage. en reaches the PFD only through the flop, so a falling en holds the PFD from the next clk4 edge rather than at once.
