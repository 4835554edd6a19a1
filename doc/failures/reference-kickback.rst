Kickback offset of the reference capacitor
==========================================

The input pair of the StrongARM kicks both of its gates by the same charge at each strobe. XCref on VREF was sized at 22 um for about 1 pF, the capacitance that the divider was thought to put on TAP. TAP in fact carries 1.40 pF at tt (an AC analysis at 1 GHz of the divider and comparator netlists: Cbottom 0.90 pF, Ctop 0.49 pF to VOUT, 10 fF of wire and the resistor ends). At the moment the latch split, VREF had moved 1.59 mV and TAP 1.17 mV, which is an offset of about 0.4 mV.

XCref is now 25.7 um square (1.34 pF at tt). It is 4% below the capacitance on TAP because VREF recovers through its 10 kohm source during the 1.2 ns to 3 ns of the decision and TAP does not. The comparator bench gives these offsets (TAP minus VREF at the trip, 0.1 mV a strobe).

===========  ===========  ==========
Corner       XCref 22 um  25.7 um
===========  ===========  ==========
tt           +0.36 mV     +0.06 mV
ss_cold      +0.36 mV     +0.01 mV
ff_hot       +0.45 mV     +0.05 mV
===========  ===========  ==========
