Phase flip-flops toggling on both clock edges
=============================================

With reltol 2e-3 and trtol 20 together, the first whole-regulator run showed PHASE_A flipping at the rising edge of TICKD and back at its falling edge, so the pump moved no charge and VOUT fell to VIN. PRECHARGE and the pumping state also rose together. The same circuit with default reltol flips once a TICKD and regulates at 1.80 V, as it does with either option alone. The cause is the simulator's error control on the kit's flip-flops, not the logic. The configuration keeps reltol at its default and sets only klu and trtol 20.
