Precharge too slow
==================

A 120 um precharge switch saturated near 5.6 mA and took about 1.3 us to
charge 4.7 nF to 0.95 VIN. It became 280 um, and then a 2000 um
pfet_01v8_hvt when the precharge was given its detector.

With the control logic cut to 247 transistors, the precharge lasts at most
two TICKDs (200 ns) unless CHARGED ends it sooner. In the first clean-clone
CI run of the revision the 2000 um switch, whose gate was pulled down by two
0.42 um NMOS in series, took about 200 ns at ss_cold only to turn on. The
startup bench precharged the output to 0.007 V at ss_cold and 0.35 V at tt,
and start-up at ss_cold took 24.7 us against the architecture's budget of
20 us.

Mon_a and Mon_b are now 2 um, which pulls the gate to a tenth of VIN in
39 ns at ss_cold (``precharge`` bench), and the switch is 4000 um, still hvt so that it leaks under 10 nA
at ff_hot. The faster output then showed a second fault. Mdiode's gate sits
over its own n-well at VOUT, and that capacitance carried x up with VOUT
faster than the detector's tens of nA could pull it back, so CHARGED rose
at 0.5 V at ss_cold. Cx, 60 fF of MIM from x to ground, now holds x, and
CHARGED rises 16 mV to 44 mV below VIN at every corner and crossing
(``precharge`` bench). The startup bench at ss_cold now takes 13.98 us
(``signoff sim signoff/mosdub.toml startup --corner ss_cold``, extracted
pump).
