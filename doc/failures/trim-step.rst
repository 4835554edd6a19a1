Trim step stretched at code 0
=============================

The first divider had 8 um PMOS trim switches. Its trim bench at tt gave a largest step of 7.98 mV at the step from code -1 to code 0, where all five bits change, against a mean of 7.89 mV. The on-resistance of a switch depends on the voltage of the string node at its source, so a bit's through and bypass switches did not cancel. The switches are now 24 um, about 100 ohm each, and the largest step is 7.92 mV. The adjust resistor was lengthened to keep the centre on 1.800 V.

The tap-select divider that replaced this one has no bypass switches (see Trim step and span under mismatch).
