Comparator hysteresis in the whole-regulator runs
=================================================

In the whole `signoff run` the function bench at ff_hot, low range, 20 uA, fired packets in runs of four, and the comparator seemed to hold its last decision until the tap was 3.5 mV above VREF. The comparator has no such hysteresis. The simulator made it.

Those runs used `tran 1n`, whose maximum step is 1 ns. Gear took steps of 0.15 ns to 0.6 ns through the regeneration of the StrongARM, whose time constant is tens of picoseconds, and damped it, so near the threshold the latch split late or the wrong way. The comparator alone, fed by the real divider on a slow ramp with VREF through 10 kohm, showed the difference at ff_hot.

============  =========================  ===================================
Maximum step  Unresolved of 259 strobes  Decisions
============  =========================  ===================================
50 ps         0                          ABOVE at +0.52 mV, back at +0.42 mV
1 ns          30                         wrong over -1.5 mV to +2.3 mV
============  =========================  ===================================

The fix is a short step over each regeneration. The whole-regulator benches place source breakpoints 125 ps apart from 0.5 ns to 5 ns after each CLK source edge, and the comparator bench keeps a 50 ps maximum step. The remaining 0.4 mV offset of that run came from the reference capacitor (see Kickback offset of the reference capacitor).
