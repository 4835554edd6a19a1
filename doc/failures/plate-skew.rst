Plate skew of 10 ns
===================

In the first plate drivers the falling plate of a segment started 10 ns after the rising one, because the turn-on devices of the gate drivers had long channels. They are now 0.15 um long and tuned with the last PMOS width, and the skew at tt is 0.15 ns to 0.21 ns.

With fixed capacitor loads the skew at ss_cold and ff_hot was still 1.6 ns to 6.9 ns, and rows held it to 0.3 ns. Those rows stood for charge that flows the wrong way through a core switch, so they were replaced by a row on that charge, measured with the pump itself as the load (see backward-charge.rst). The skew with the pump as load is printed by the drivers bench.
