# cpump_current: slow DC sweeps

`cpump_current` once took over five minutes for five codes at tt, and the run was stopped there. The bench held two
pulsed pumps for its charge and power figures in the same circuit as the swept pumps, and with them nearly every DC
point started gmin stepping. A deck with only the two swept pumps converged at every point.

The pulsed pumps moved to `cpump_static`, which drives the pump from the transistor PFD. The sweep still needs gmin
stepping at most points with the present pump, because of the dump follower's gain under the compatibility mode the
runs use (the same deck converges directly without it). Each such point costs one to two seconds, so the sweep takes
40 mV steps over 0.40 to 1.40 V. A transient staircase of vctrl would be faster, but the DN-held pump's dump relaxes
slowly when its UP current is close to the follower's sink current, and the readings then drift by up to 2.5 %.

The DN current is read from a pump held in DN alone. A pump held in both UP and DN, with I_dn taken as a difference,
would be easier on the follower, but the split branches then divert part of both currents to the dump.
