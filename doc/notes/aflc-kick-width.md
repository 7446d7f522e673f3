# aflc kick pulse width

The kick pulse starts through k4 and ends through k3, whose path has one more inverter and ends on the pfet of the kick NAND gate driven by k3n. With that pfet at minimum size, `aflc_kick` gave 1119 ps at tt and 1150 ps at ss_125C_1v71 against 7T/8 = 1094 ps. At 3x the end came 75 ps early at tt. At 1.5x the pulse is 1067 ps at tt, 1078 ps at ss_125C_1v71 and 1064 ps at ff_n40C_1v89, and we keep that.
