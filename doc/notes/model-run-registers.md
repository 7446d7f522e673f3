# Forced line and warm start in the model runs

The pole and false-lock runs of the model ask dll_ctrl for a forced line, and the false-lock sweep also asks for a
warm start from a given vctrl. Neither request reached the loop, so the slow-line runs ran on the fast line and
every sweep started from VMID.

## Cause

- The control register resets with enable set, so the sequencer leaves OFF on the first tick after reset. It takes
  the forced line only on leaving OFF, and the model wrote the control register four ticks later. A forced slow run
  therefore started on the fast line and reached the slow line only through a comparator switch, if at all.
- dll_ctrl holds vctrl_rst through its reset and until the warm-start bit is taken. With reset_tau near 5 ns, vctrl
  relaxed from its start value to VMID within 30 ns, long before the warm start began (ss, 800 MHz, start at
  0.53 V: 0.99 V at 30 ns). The 32 start points of the sweep were four copies of one start.

## Fix

- The model writes the control register twice: first with enable clear, which returns the sequencer to OFF, then,
  after the regulator wait, with enable set and the run's bits. The sequencer leaves OFF with the forced line.
- In a warm run the model takes vctrl_rst only from the tick after the first control write, when the warm-start bit
  is in place (`reset_from` in the model file). A cold run takes it from the start, as before.

A warm start from 0 V at ss now holds 0 V until the sequencer starts and then locks at code 5.
