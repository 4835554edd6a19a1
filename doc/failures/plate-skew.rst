Plate skew of 10 ns
===================

In the first plate drivers the falling plate of a segment started 10 ns after the rising one, because the turn-on devices of the gate drivers had long channels. They are now 0.15 um long and tuned with the last PMOS width, and the skew at tt is 0.15 ns to 0.21 ns. At ss_cold and ff_hot the skew is still 1.6 ns to 6.9 ns, because the PMOS weakens more than the NMOS at 1.1 V and 0 C. This stays open.
