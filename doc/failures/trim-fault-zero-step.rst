Planted trim fault with a zero step
===================================

The first planted divider fault drew trim bit 3 with seven unit resistors instead of eight. The trim bench at tt then found a step of 15.82 mV from code -1 to code 0, but also two steps of only 0.01 mV, from code -9 to -8 and from code 7 to 8, where the lower bits give back exactly what bit 3 lost. Such a step is positive only by the small difference between two switch paths. Wherever it comes out zero or negative, the trim figures stop with an error, so the fault would crash the bench instead of failing trim_step. Every bit that is one unit short, and every bit below the top one that is one unit long, leaves such a step. The planted fault therefore draws bit 4 with seventeen units, which gives one double step at code 0 and leaves every other step at one unit (15.81 mV at tt, 15.83 mV at ss_cold and 15.50 mV at ff_hot).

The tap-select divider replaced the binary segments, and its planted fault puts one tap out of order. The trim figures now report a falling step as the smallest step instead of stopping (see Trim step and span under mismatch).
