Precharge too slow
==================

A 120 um precharge switch saturated near 5.6 mA and took about 1.3 us to charge 4.7 nF to 0.95 VIN. It is now 280 um, 0.64 us at tt. At ss_cold and 1.1 V it still takes 1.6 us, twice the 8 TICKDs that ctrl allows, so the precharged level at ss_cold is lower than planned.
