# Oscillator bench: device stress above 1.95 V

The bench reads every 1.8 V MOSFET under the oscillator from the netlist that signoff gives it (140 devices in the schematic, 300 with the drawn core and varactor bank), saves the nets of their terminals at codes 0 and 63 at both window edges, and takes the largest voltage across any terminal pair over the last whole cycle.

The first run at tt gave 2.81 V from source to body of an off band switch (xosc.xbank.xmt4, code 0 at the high edge). Its node was biased near 1.8 V by the bank line inverters and swung about 1 V either side. With the bank's off nodes since biased lower, the worst pair moved to the core:

| Corner | stress_max_v | Device and pair | Point |
|---|---|---|---|
| tt | 1.88 V | xosc.xcore.xmp1, drain to gate | code 0, low edge |
| ss | 1.75 V | xosc.xcore.xmp1, drain to source | code 0, high edge |
| ff | 2.06 V | xosc.xcore.xmp1, drain to gate | code 0, low edge |

These are schematic runs of the osc bench under `signoff sim`. The fix at ff belongs to the core's swing, not to the bench.

The figure settles within one cycle of the start from full swing and then falls by about 1 mV a cycle as the off nodes settle through their bias resistors. The bench reads it after four cycles, so it may read about 10 mV high.
