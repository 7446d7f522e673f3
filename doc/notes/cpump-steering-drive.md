# cpump: static phase error from the steering edges

With vctrl held by a source and the transistor PFD at 800 MHz, the first pump settled (zero net charge per cycle)
at these offsets of CLK8, tt:

| code | vctrl 0.8 V | 1.0 V | 1.25 V |
|---|---|---|---|
| 0 | +14.0 ps | +1.1 ps | -9.9 ps |
| 7 | +19.0 ps | +17.8 ps | +25.1 ps |

The PFD drives each steering pair with complementary edges that cross near mid-rail, 50 to 60 ps long, inside a
reset pulse of about 120 ps. At most control voltages one switch of a pair is off before the other conducts, so its
common node dips or rises during every crossing. The charge stored there goes to vctrl at the turn-on crossing and
to the dump at the turn-off crossing, and the two pairs do this by different amounts. At code 7 the 4 um UP switch
also passed only 62 % of its charge within the pulse.

We now drive every switch from two local stages, inside each code group:

- PMOS switch gates come from an inverter and a NAND with the group enable, with a strong NMOS stack and a weak PMOS,
  so they fall fast and rise slowly. NMOS switch gates come from an inverter and a NOR with the disable, and rise
  fast and fall slowly. Each pair hands over make-before-break, and both edges of a pulse hand over on the same
  slow edge of identical stages.
- The first stages are equal inverters on all four PFD outputs. With skewed first stages the PFD's true and
  complement outputs moved apart by up to 9 ps under the unequal loads, and that went straight into the pulse widths.
- The switches belong to their code group, so the switched charge scales with the current in use and code 0 no
  longer carries the gates sized for code 7.

`cpump_static` (schematic) now gives these settling offsets, PFD included:

| corner | code 0, 0.78 / 1.00 / 1.26 V | code 7, 0.78 / 1.00 / 1.26 V |
|---|---|---|
| tt | -0.1 / +2.6 / +9.9 ps | -4.4 / -4.4 / -2.5 ps |
| ss | -0.2 / +3.3 / +4.2 ps | -4.7 / -4.6 / -6.8 ps |
| ff | -3.1 / -2.3 / +0.5 ps | -3.2 / -4.8 / -4.6 ps |

The pump's shares of the static error budget are 5 ps for UP/DN mismatch over the reset pulse and 3 ps for charge
sharing. The mismatch term is under 0.6 ps at every corner (`cpump_current`), so nearly all of the figures above is
edge charge, and the charge-sharing share is still missed at code 0 near V_hi at tt (9.9 ps) and at code 7 at every corner (up to 6.8 ps).

Attempts on the remaining error, all in scratch runs at tt unless named:

1. The same drivers without the split branches: -3.3 to +3.3 ps at tt and -5.7 to -2.0 ps at ss over both codes
   and the three control voltages. The split branches add up to 6.6 ps at code 0 near V_hi.
2. Wider or narrower switches move the error with the control voltage but do not remove it. With ideal 40 ps
   edges and no split, UP switches of 1.35 um per unit gave -5.1 to +7.7 ps at ss, 1.8 um gave -1.0 to +23 ps.
3. Split branches with their own driver chains cut the settling offset to -3.4 to -0.1 ps at tt and -2.1 to -0.5 ps
   at ss, but doubled the PFD load and the charge per picosecond of offset (cpump-split-branches).
