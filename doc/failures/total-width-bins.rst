Devices outside the default model bins
======================================

`make modelcheck` failed on two devices that the revision had changed. In ngspice's default mode a multi-finger device takes its model bin from its total width, while signoff's runs bin by the finger width (ngbehavior=hsa), so neither fault showed in a signoff run.

The last NMOS of each A plate driver, nfet_01v8 of 4 um in four fingers, stopped plain ngspice at ss with 'Pclm is not positive' and 'Drout is negative'. Totals of 3.6 um to 4.4 um and of 5.2 um fail in the same way, and 4.8 um passes at every corner, so the device is now 4.8 um.

The precharge switch, pfet_01v8_hvt of 2000 um and then 4000 um, found no model at all, because the hvt bins end near 1000 um. It is now two devices of 1000 um in 10 um fingers, each with a multiplier of 2, which is the same 4000 um. `make modelcheck` now passes every leaf at five corners in both modes.
