Slow tail of the divider tap
============================

The output divider is a string of 243 res_high_po_1p41 strips with a 5.8 pF capacitive divider across the tap, so that the tap follows a step on VOUT at once. Each strip holds about 40 fF of poly capacitance to the body under it, about 10 pF along the string.

Failure
-------

With the whole fixed upper string over an n-well on VOUT and every other strip over substrate, the tap did not follow VOUT. A 10 mV step from 1.80 V left the tap 0.81 mV low at 100 ns, referred to the output. It then crossed over to 0.35 mV high at 10 us and returned with a time constant near 10 us. In the function bench's low-range full-load case at tt, the trip level drifted by 1.1 mV over the first 3 us, and packets_per_decision read 2.

Cause
-----

A node at a fraction v of VOUT needs v of a VOUT step on its poly capacitance. A strip over a VOUT well gives it all of the step, and a strip over substrate gives it none. The upper string therefore jumped too far and the trim and lower strings lagged. Their charge reached the tap through the string over microseconds, the lower side first and the upper side later.

The closed switches of the tap-select tree add a second push. Their gates sit on VOUT, so the gate capacitance pulls the trim taps up at a step, and their junctions on substrate do not offset it. The push grows from the ss to the ff MOS corner.

The compensation ratio was also right at code 0 only. At code 15 the capacitors put the tap 0.6 mV high at 100 ns.

Fix
---

The divider now balances its charge where it arises.

============================  ============================================================================
Change                        Reason
============================  ============================================================================
Body of each strip            The script walks the string from VOUT and keeps a running sum of each strip's v. A strip goes over a VOUT well when the sum reaches one half, so every stretch of string has as much capacitance to VOUT as its voltage asks for. 95 of 135 fixed, 10 of 31 trim and 12 of 76 lower strips sit on VOUT.
Trim strips                   They take 0.02 less than their share of VOUT wells, which offsets the push of the tree at tt.
Tree switches                 4 um in two fingers instead of 8 um, which halves the push and its spread over the corners.
Adjust resistor               135 fixed strips and a 207 um adjust resistor (48.0 kohm, 0.128% sigma) replace 136 strips and a 62 um one. A 57 um strip would have set the centre with the narrower switches, but it has 0.256% sigma.
Capacitor bank                Bit k of the trim hangs 2^k units of 8.5 fF from TAP to the level-shifter output that is low when the bit is set. The capacitance to VOUT then follows Rbottom / (Rtop + Rbottom) at every code.
Spare units                   14 more units on GND put twice as many small units on GND as on VOUT at code 0, so the corner's change of their edges keeps the ratio there.
============================  ============================================================================

Results
-------

A plain ngspice deck with the kit's corner models drives VOUT from 1.80 V to 1.81 V in 1 ns at code 0, with a fixed 20 fF for the comparator input on TAP. It records the tap against its DC ratio, referred to the output. The runs are on the schematic netlist. Corner ss has resistors high and capacitors low, and ff has resistors low and capacitors high. The deck is not a bench of the project.

=======  ======  =========  =========  =========  =========  ===================
Corner   Design  100 ns     1 us       3 us       10 us      Largest after 100 ns
=======  ======  =========  =========  =========  =========  ===================
tt       Former  -0.811 mV  -0.385 mV  +0.244 mV  +0.349 mV  -0.886 mV
tt       New     -0.006 mV  +0.009 mV  +0.008 mV  +0.005 mV  +0.009 mV
ss       Former  -0.800 mV  -0.391 mV  +0.197 mV  +0.279 mV  -0.877 mV
ss       New     -0.044 mV  -0.034 mV  -0.029 mV  -0.017 mV  -0.044 mV
ff       Former  -0.815 mV  -0.352 mV  +0.298 mV  +0.401 mV  -0.880 mV
ff       New     +0.027 mV  +0.046 mV  +0.039 mV  +0.025 mV  +0.048 mV
=======  ======  =========  =========  =========  =========  ===================

At the ends of the trim range the error is larger, since the voltage along the upper string moves with the code and the bodies are set for code 0. At code 15 the largest error is -0.13 mV near 4 us at every corner, and at code -16 it is +0.10 mV at ff and -0.10 mV at ss (the former divider gave 0.45 mV to 0.58 mV at these codes).

`signoff sim signoff/mosdub.toml trim --samples 8` at tt, ss_cold and ff_hot gave a largest step of 7.90 mV to 7.92 mV and a smallest span of 121.7 mV on the nominal run and every sample. The mean step over the 31 codes was 7.8868 mV to 7.8903 mV over the three corners and the twelve runs at 1.1 V and 1.4 V, 0 C and 70 C.

`signoff sim signoff/mosdub.toml function --corner tt` on the schematic gave the figures below. The function bench has not been run at ss_cold or ff_hot on this divider.

===========  ===========  ==============  ===========
Case         Mean output  Longest burst   Late flips
===========  ===========  ==============  ===========
high_full    1.8083 V     1               0
high_noload  1.8116 V     1               0
low_full     1.8068 V     1               0
low_noload   1.8073 V     1               0
===========  ===========  ==============  ===========

packets_max is 1 and late_flips is 0, so packets_per_decision and late_flips are met at tt.
