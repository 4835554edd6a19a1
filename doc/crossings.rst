Crossing corners
================

The three corners of the sign-off pair slow transistors with the lowest input
and 0 C, and fast transistors with the highest input and 70 C, with the
passives moved the way that hurts headroom (ss_cold) or ripple (ff_hot). The
crossing corners pair them the other way. Each block's shortest bench is run
once at every crossing, outside CI, before the corners count as closed. This
page gives the results of that run.

Corners
-------

Every crossing feeds VREF with 0.6 V. The corners are defined in
``sweeps/crossings.toml``, which includes the regulator's configuration, and
again in ``sweeps/crossings_pump.toml``, which includes the pump's.

=====================  ===========  =====  ===========  =========  ==========
Corner                 Transistors  VIN    Temperature  Resistors  Capacitors
=====================  ===========  =====  ===========  =========  ==========
ss_cold_1v4            ss           1.4 V  0 C          high       low
ff_hot_1v1             ff           1.1 V  70 C         low        high
ss_res_low_cap_high    ss           1.1 V  0 C          low        high
ff_res_high_cap_low    ff           1.4 V  70 C         high       low
=====================  ===========  =====  ===========  =========  ==========

Running the crossings
---------------------

From the repository's root, after ``make``::

    tclsh scripts/crossings.tcl -jobs 2

``make crossings`` runs the same script with its default of three runs at
once. Each run is one ngspice process on one thread, in a folder of its own
(``build/crossings/BENCH_CORNER``). The script prints every figure and row
verdict as each run ends, and writes ``build/crossings/summary.txt`` with the
process, supply, temperature and passives that each deck ran at. It exits
with an error when a run fails or a row is missed.

==========  =============  ==========================================  =====================
Bench       Configuration  Netlist                                     Rows
==========  =============  ==========================================  =====================
trim        regulator      mosdub_divider schematic                    trim_step, trim_span
comparator  regulator      mosdub_comparator and mosdub_divider        comparator_low_supply
                           schematics
drivers     regulator      mosdub_drivers schematic, loaded by the     backward_charge
                           extracted mosdub_pump
precharge   regulator      mosdub_precharge schematic                  none
pump        pump           mosdub_pump extracted, capacitance only     pump_current
==========  =============  ==========================================  =====================

Every row is judged at the corner's own supply, except pump_current. That row
carries its own 1.1 V input, so it is judged at 1.1 V at every crossing, and
at ss_cold_1v4 it repeats ss_cold. The script therefore also runs the pump
bench with ``--at vdd=1.4`` at the two 1.4 V crossings (``pump_1v4``). The
whole-regulator benches (function, regulation, quiescent and startup) are not
run at the crossings.

Results
-------

All figures come from one run of ``tclsh scripts/crossings.tcl -jobs 2``,
which took 546 s of wall time. Every run finished, every row was met at every
crossing, and no block stopped working.

=====================  ===============  ===========  ==========  ===================  ===================
Row                    Limit            ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=====================  ===============  ===========  ==========  ===================  ===================
trim_step              at most 8 mV     7.93 mV      7.90 mV     7.94 mV              7.90 mV
trim_span              at least 120 mV  122.4 mV     121.9 mV    122.1 mV             121.6 mV
comparator_low_supply  reads as pump    yes          yes         yes                  yes
backward_charge        at most 1%       0.088%       0.907%      0.933%               0.100%
pump_current (1.1 V)   at least 165 uA  231.0 uA     293.2 uA    276.2 uA             238.2 uA
=====================  ===============  ===========  ==========  ===================  ===================

The backward charge at the two 1.1 V crossings is within 0.1 point of its
limit.

Trim
~~~~

==================  ===========  ==========  ===================  ===================
Figure              ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
==================  ===========  ==========  ===================  ===================
Largest step        7.93 mV      7.90 mV     7.94 mV              7.90 mV
Smallest step       7.89 mV      7.64 mV     7.89 mV              7.54 mV
Smaller span        122.4 mV     121.9 mV    122.1 mV             121.6 mV
Centre error        0.015 mV     0.30 mV     0.31 mV              0.63 mV
==================  ===========  ==========  ===================  ===================

Comparator
~~~~~~~~~~

=============================  ===========  ==========  ===================  ===================
Figure                         ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=============================  ===========  ==========  ===================  ===================
VALID after TICK               3.39 ns      1.79 ns     4.06 ns              1.63 ns
Split after TICK               2.70 ns      1.31 ns     3.23 ns              1.20 ns
Offset at TAP                  0.061 mV     0.052 mV    -0.005 mV            0.107 mV
Hysteresis at TAP              -0.014 mV    -0.003 mV   -0.006 mV            -0.011 mV
Unresolved strobes of 74       0            0           0                    0
Supply current from VOUT       0.89 uA      1.05 uA     0.97 uA              1.01 uA
=============================  ===========  ==========  ===================  ===================

Drivers
~~~~~~~

=============================  ===========  ==========  ===================  ===================
Figure                         ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=============================  ===========  ==========  ===================  ===================
Plate skew, A                  0.24 ns      0.20 ns     0.53 ns              0.12 ns
Plate skew, B                  0.27 ns      0.25 ns     0.67 ns              0.15 ns
Plate fall 90% to 10%, A       5.14 ns      4.07 ns     0.65 ns              105.3 ns (see below)
Plate fall 90% to 10%, B       5.16 ns      4.09 ns     0.84 ns              5.92 ns
TICK width                     6.77 ns      6.14 ns     14.59 ns             4.71 ns
TICKD after TICK               14.28 ns     12.74 ns    25.23 ns             10.05 ns
Idle current                   1.46 uA      -0.85 uA    1.31 uA              3.14 uA
Forward charge per packet      54.4 pC      33.8 pC     29.5 pC              64.6 pC
Backward charge                0.088%       0.907%      0.933%               0.100%
=============================  ===========  ==========  ===================  ===================

Precharge
~~~~~~~~~

mosdub_precharge contains no kit resistor or capacitor, so at
ss_res_low_cap_high and ff_res_high_cap_low it behaves exactly as at ss_cold
and ff_hot.

=============================  ===========  ==========  ===================  ===================
Figure                         ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=============================  ===========  ==========  ===================  ===================
CHARGED after PRECHARGE        204 ns       235 ns      957 ns               116 ns
Output at CHARGED              1.298 V      1.012 V     0.998 V              1.286 V
VIN minus output at CHARGED    95.7 mV      83.8 mV     97.6 mV              108.5 mV
Peak inrush                    56.5 mA      36.3 mA     8.1 mA               95.6 mA
CHARGED held                   yes          yes         yes                  yes
CHARGED on re-enable           12.6 ns      14.2 ns     25.3 ns              8.8 ns
Output drop on re-enable       0.006 mV     0.004 mV    0.0004 mV            0.014 mV
Peak reverse current           1.31 uA      0.95 uA     0.30 uA              2.29 uA
Idle current from VIN          0.012 nA     0.69 nA     0.008 nA             10.7 nA
Idle current from VOUT         0.008 nA     7.13 nA     0.009 nA             3.25 nA
=============================  ===========  ==========  ===================  ===================

Pump
~~~~

The pump is extracted from its layout in every run. Its bench holds the
output at 1.84 V and drives both segments at 5 MHz with 15 ns plate edges.

=================================  ===========  ==========  ===================  ===================
Figure                             ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=================================  ===========  ==========  ===================  ===================
Current into 1.84 V, VIN 1.1 V     231.0 uA     293.2 uA    276.2 uA             238.2 uA
Largest core voltage, VIN 1.1 V    1.26 V       1.27 V      1.27 V               1.25 V
Current into 1.84 V, VIN 1.4 V     543.1 uA                                      626.7 uA
Largest core voltage, VIN 1.4 V    1.51 V                                        1.48 V
=================================  ===========  ==========  ===================  ===================

Readings to take with care
--------------------------

The fall of plate A at ff_res_high_cap_low reads 105.3 ns because of how the
drivers bench measures it. It starts at the first fall through 90% of VIN after
850 ns. The rising A plate overshoots to 1.278 V and then sags to 1.245 V,
below the 1.26 V level, so the measure starts on that sag and ends on the
next real fall 105 ns later. The true fall from 90% to 10% is
5.9 ns. A separate run of the drivers bench at ff_hot reads 106.45 ns in the
same way.

In that same deck, the falling A plate drops from 1.40 V to 0.30 V in about
0.3 ns while its flying node floats, and the flying nodes fall to between
0.73 V and 0.79 V, about 0.65 V below VIN, before their NMOS devices hold them. The rising partner reaches 2.59 V. The two
flying nodes are at most 1.63 V apart, under the kit's 1.95 V. The drivers
bench prints no figure for this undershoot.

The negative idle current at ff_hot_1v1 is real. The bench's idle window
includes the pump's VIN pin, and with the phases held 2.85 uA flows from the
held 1.80 V output back through the extracted pump into VIN at ff, 70 C and
1.1 V, against 2.0 uA drawn by the drivers. At ff_hot (1.4 V) the same path
carries 1.90 uA.

The figures of these three paragraphs come from copies of the generated
drivers deck that save the plates, the flying nodes and the pump's pin
currents. They were run in plain ngspice with signoff's settings, and they are
not part of the repository.
