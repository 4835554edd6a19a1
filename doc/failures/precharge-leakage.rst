Precharge switch leaking at the fast corner
===========================================

To reach VIN less 0.1 V within about 1 us at ss, 0 C and 1.1 V, a pfet_01v8 switch of 0.15 um length needs about 480 um. Off, with its gate and well at 1.8 V on VOUT and 1.4 V on VIN, that device leaks 0.74 nA per um at ff and 70 C, about 350 nA from VOUT into VIN. pfet_01v8_lvt is worse (46 nA per um at 0.35 um, 4.6 nA per um at 0.5 um). The switch is now a pfet_01v8_hvt of 2000 um at 0.15 um, which leaks about 1.5 pA per um.
