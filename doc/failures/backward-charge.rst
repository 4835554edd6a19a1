Backward charge at ss_cold
==========================

With the lvt output switches and the extracted pump, the drivers bench gave a backward charge of 1.14% of the forward charge at ss_cold, against a limit of 1%. At each flip the falling plate led the rising one by about 0.5 ns, so the node that had just delivered fell below VOUT while its switch's gate, on the partner node, was still at VIN. The low-threshold switch then conducted from VOUT back into its node, up to 0.9 mA for about a nanosecond.

The last NMOS of each plate driver is now half as wide (4 um for segment A, 16 um for segment B), which slows the falling plate. The falling plate no longer leads, and the backward charge is 0.18% at tt, 0.49% at ss_cold and 0.02% at ff_hot (drivers bench, extracted pump). Widening the output PMOS instead made it worse (1.25% at ss_cold for 15% more width), because its larger gate delayed the rising plate.

The 4 um NMOS of segment A then failed the model check in ngspice's default binning at ss (doc/failures/total-width-bins.rst), so it is 4.8 um in four fingers. The backward charge is then 0.19% at tt, 0.53% at ss_cold and 0.02% at ff_hot (`signoff sim signoff/mosdub.toml drivers` at each corner), and at most 0.59% at the crossings.

These figures net every switch at the pump's pins. Read per switch, the largest backward share is 0.29% at tt, 0.98% at ss_cold and 0.026% at ff_hot, as Backward charge netted at the pins describes.
