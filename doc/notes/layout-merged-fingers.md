# Merged fingers in the extracted pair

The drawn stage has five fingers a device, so Magic's netlist of dline_pair holds 1360 transistors against 648 in
the schematic, and the loop and line benches take about 1.7 times the CPU they took on the schematic. We tried a
netlist with the parallel fingers of each device merged into one instance (w the sum, nf the count, junction areas
summed), which netgen matched to the schematic and which ran the pair bench in 48 s against 111 s.

It is not the same circuit at every corner. The pair bench gave 874.9 MHz against 874.5 MHz on Magic's netlist at
tt (a scratch run, not kept), but 870.1 MHz against 843.8 MHz at ss_125C_1v71 (scratch runs pairf_ss_125C_1v71 and
pairm_ss, not kept), 3 % fast. The decks bin the kit's models by finger width, so the currents agree at 27 °C; what
differs at 125 °C was not found in the time we had.

Fix: the benches simulate Magic's netlist as signoff extracts it, and the merge script was removed. The CPU that
costs is part of the CI time note.
