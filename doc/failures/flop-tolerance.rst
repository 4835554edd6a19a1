Phase flip-flops toggling on both clock edges
=============================================

With reltol 2e-3 and trtol 20 together, the first whole-regulator run showed PHASE_A flipping at the rising edge of TICKD and back at its falling edge, so the pump moved no charge and VOUT fell to VIN. PRECHARGE and the pumping state also rose together. The same circuit with default reltol flips once a TICKD and regulates at 1.80 V. The cause is the simulator's error control on the kit's flip-flops, not the logic. The loose options were dropped, and the same fault later showed at ff_hot at the default trtol of 7 (see ff-double-flips.rst). The configuration now keeps reltol at its default and sets trtol 1.
