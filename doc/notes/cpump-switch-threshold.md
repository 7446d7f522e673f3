# Charge pump switches and the load the pfd drives see

With standard pfet_01v8 and nfet_01v8 steering switches (PMOS 5 um, NMOS 2.5 um, L 0.15) the switches had only about 0.2 V of overdrive around vctrl = 1.0 V, because the PMOS threshold is near 1 V at tt. Each switch conducted only near the end of its gate edge, and in a tt run of the `pfd_transfer` deck the pump delivered -1.9 fC per cycle at zero phase offset. We moved the four switches to pfet_01v8_lvt (4 um, L 0.35) and nfet_01v8_lvt (2 um, L 0.15), which brought the steering drops at 40 uA from 117 mV and 157 mV down to 47 mV and 82 mV.

The PMOS switch gates then loaded up and upb far more than the NMOS gates loaded dn and dnb, and the UP pulse came out 24 ps longer than the DN pulse at zero offset. Gate dummies on the opposite pair with their channels tied to a rail did not fix it (still 10 ps and +2 fC per cycle), because a gate over a channel at the rail is charged at another point of the edge than a switch whose channel sits near vctrl. The dummies now have source and drain on the dump node. With that the pulses match within 0.2 ps and the zero-offset charge is about -0.07 fC per cycle in `pfd_transfer` at tt.

The switches are now driven by local stages inside the pump, one set for each code group, and the PFD outputs see
only four equal inverters each (cpump-steering-drive). The gate-load dummies went with it. Only the split
branches' gate load is balanced by dummies now, on the dump side.
