# cpump: current-splitting branches

The reference design (Design of a Low Jitter Delay Locked Loop for TDC, section 3.3, the charge pump) adds two
parallel branches, one controlled by UP and one by DN, which take part of the pump current away from the output while
both are high. The overlap then carries less current, and the charge that UP/DN mismatch leaves per reset pulse
falls with it, while a lone UP or DN pulse keeps the full current.

Our branches go to the dump: UPSPLIT from each group's UP common node while DN is on, DNSPLIT from the DN common node
while UP is on. Each is half the width of its vctrl switch, so a third of each current leaves vctrl during the
overlap and the mismatch term of the static phase error falls to two thirds.

The first version gave the split switches their own driver chains. Each PFD output then carried eight first
stages instead of four, its pulses came out narrower, and the charge per picosecond of phase offset rose to 3.9 times
I_cp at code 0 (PFD and pump with vctrl held, scratch runs at tt), against 1.7 times without the branches. The same
pump driven from sources with 40 ps edges gave exactly I_cp per picosecond, so the gain came from the PFD's pulses.

The split switches now hang on the gates of the dump switches, which are driven anyway: UPSPLIT on the DN group's
dump gate, DNSPLIT on the UP group's dump gate, with equal dummy gates on the vctrl-side nets. The PFD load is as
without the branches. The charge per picosecond is then 2.3 times I_cp at code 0, and the branches still cost a few
picoseconds of static error at some control voltages (`cpump_static`).
