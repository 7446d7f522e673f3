# obs8 load after the edge monitor

The PFD compares the rising edges of obs0 and obs8, so the two observer outputs must carry the same load.
lock_sampler holds dummy gates and a trim capacitor on obs8 that match the aflc inputs on obs0. edge_div was
later placed on obs8 as well, and its first stage adds about 2 fF of clock gates there.

We measured the charge of one rising edge on each tap with the pfd, aflc, lock_sampler and edge_div wired as in
dll_core, in lock. obs8 carried 2.15 fF more than obs0 at tt (2.13 fF at ss_125C_1v71, 2.28 fF at ff_n40C_1v89).
The observer buffer slows by 3.05 ps/fF at tt (3.45 at ss, 2.78 at ff), so obs8 came 6.6 ps late at tt and
7.3 ps late at ss, more than the 6 ps that the static phase error budget gives the PD input paths.

The trim capacitor on obs8 is now 1.85 fF instead of 4 fF. The rising-edge loads then differ by at most 0.12 fF
at the three corners, which is under 0.4 ps. The difference changes by about 0.1 fF from one edge to the next,
because the input load of edge_div depends on its count. `lock_sampler_window` now has edge_div on obs8, so its
tap load figures include it. Any later change to the gates on obs0 or obs8 must be trimmed here again.
