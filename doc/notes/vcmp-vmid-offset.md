# vcmp: vmid offset at the fast, hot, low-supply crossing

At ff, 125 C and 1.71 V the vmid buffer settled 10.4 mV under its ladder tap, outside the 10 mV band of
`vcmp_vmid`, which then found no settling time (the first cell did the same, at -11.5 mV). Most of it was the
amplifier itself: the replica sat 7.7 mV under the tap, and the output 2.7 mV under the replica. With one nbias
unit in its tail, the amplifier runs short of gain there, where the lvt devices it steers carry twice their
typical current.

We gave the tail two units (20 uA). The offset is now -0.3 mV at tt, -3.0 mV at ss, +0.5 mV at ff, -4.0 mV at
ss -40 C and -5.4 mV at ff 125 C 1.71 V, and the buffer settles onto 1 pF within 10 mV in 20 to 33 ns everywhere
(`vcmp_vmid`). vcmp draws about 76 uW at tt, within its 0.10 mW.
