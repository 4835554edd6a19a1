Trim step and span under mismatch
=================================

The first divider trimmed its upper resistor with five binary-weighted segments of res_high_po_0p35 units, 0.35 um by 7 um, each with a PMOS through switch and a bypass switch. Without mismatch its steps were 7.89 mV to 7.92 mV. With the kit's mismatch on, `signoff sim signoff/mosdub.toml trim --corner tt --samples 8` gave a largest step of 8.11 mV to 8.51 mV on every sample and a span of 116 mV on one, against 8 mV and 120 mV.

Each of those units has about 1.5% sigma, and at the step from code -1 to code 0 the trim takes out 15 units and puts in 16 others, so that step carries the errors of 31 units. The window is narrow, since 15.5 steps must reach 120 mV on each side of 1.800 V, so every step must lie between 7.74 mV and 8.00 mV on every part.

The divider now moves exactly one unit a code. A string of 31 trim units lies below the fixed upper string, and a five-level tree of NMOS switches, one level a trim bit, joins TAP to the tap that the code selects. Below that tap the string carries no current. Every path passes five switches with the same 1.2 V of drive, and the tree sits at the tap end, where each switch is near VREF at the threshold whatever the code, so the switches add the same resistance to every code. An off switch has its gate 0.6 V below its source and leaks nothing that moves a step.

Every unit of the divider is the same res_high_po_1p41 strip, 1.41 um by 150 um. The kit gives 2.06% um for the body and 6.3% um for the head, which makes 0.145% sigma a unit. One op run of 300 units at tt with mismatch on gave 0.134%, and 300 adjust resistors of 207 um gave 0.128%. The string is 7.4 Mohm to 8.5 Mohm, so it draws about 0.24 uA at 1.8 V at typical resistance.

The larger strips hold about 10 pF of poly capacitance along the string, which made the tap lag VOUT after a step and settle over microseconds. Each strip now sits over a VOUT well or over substrate as its voltage asks, and a capacitor bank on the trim bits keeps the compensation right at every code. Slow tail of the divider tap gives the cause, the fix and the runs. A 10 mV step now reaches the tap within 0.05 mV at every time after 100 ns at code 0, at tt, ss and ff.

The runs below are `signoff sim signoff/mosdub.toml trim` on the schematic, with `--samples 8` for the mismatch rows and `--at vdd=... --at temp=...` for the crossings.

============================================  ==================  ====================  ==================
Run                                           Largest step        Smallest span         Centre error
============================================  ==================  ====================  ==================
tt, nominal                                   7.90 mV             122.3 mV              0.05 mV
tt, 8 mismatch samples                        7.90 mV to 7.92 mV  121.8 mV to 122.2 mV  0.02 mV to 0.39 mV
ss_cold, nominal                              7.90 mV             122.2 mV              0.01 mV
ss_cold, 8 mismatch samples                   7.91 mV to 7.92 mV  121.7 mV to 122.2 mV  0.07 mV to 0.43 mV
ff_hot, nominal                               7.90 mV             122.1 mV              0.11 mV
ff_hot, 8 mismatch samples                    7.90 mV to 7.92 mV  121.7 mV to 122.2 mV  0.02 mV to 0.54 mV
Each corner at 1.1 V and 1.4 V, 0 C and 70 C  7.90 mV             121.9 mV              up to 0.30 mV
============================================  ==================  ====================  ==================

The mean step over the 31 codes was 7.8868 mV to 7.8903 mV over all 15 corner and crossing runs, a spread of 0.04%. The centre moves up by about 0.3 mV at 70 C.

The trim bench now sweeps 60 mV around each code's nominal threshold in 10 mV steps and interpolates, with tight solution tolerances. At tt its thresholds matched the former 1 mV sweep within 0.01 mV, and a run takes 6 s of CPU against 126 s for the former bench on the former divider. A code whose threshold falls outside its window fails the bench.

The planted fault of the trim now wires the two leaf switches under one tree node to each other's taps. On the divider of Slow tail of the divider tap, the trim bench finds a step of 15.78 mV at tt and a falling step of -7.89 mV between them, which the trim figures report as the smallest step instead of stopping.
