Comparator bench read the tap inside the kickback
=================================================

The first comparator bench ramped its tap by 1.6 mV a strobe and read the tap at the instant ABOVE changed, a few nanoseconds after the strobe. That instant lies inside the kickback of the input pair, which moves TAP by about 1.2 mV. Its 2.8 mV of hysteresis and 2.2 mV of offset were therefore the kick and the ramp step, not the comparator. Its tap also came from ideal resistors with 0.9 pF, against the 1.40 pF of the real divider.

The bench now drives the real divider from a ramp on VOUT at 0.1 mV a strobe at the tap. It reads TAP minus VREF 1 ns before each strobe, when the kick of the last strobe has settled, and takes each trip half way between the two strobes on either side of the change. A threshold with no hysteresis then reads within 0.1 mV of zero.
