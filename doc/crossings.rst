Crossing corners
================

The three corners of the sign-off pair slow transistors with the lowest input
and 0 C, and fast transistors with the highest input and 70 C, with the
passives moved the way that hurts headroom (ss_cold) or ripple (ff_hot). The
crossing corners pair them the other way. Each block's shortest bench is run
once at every crossing, outside CI, before the corners count as closed. This
page gives the results of that run.

The check was run again for this release on 2026-12-26, on the design of
commit 9b0f60d, with ``tclsh scripts/crossings.tcl -jobs 2`` beside other
studies. Its 22 runs took 446 s, every run finished, and every row was met
at every crossing, the trim rows over mismatch among them. The section
"Results for v0.4" gives its rows and its trim figures. The later sections
keep the figures of the run on v0.3 (2026-12-25), whose comparator, drivers,
precharge and pump are the same circuits. The new run's full figures are in
build/crossings/summary.txt after a run.

Results for v0.4
----------------

=====================  ===============  ===========  ==========  ===================  ===================
Row                    Limit            ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=====================  ===============  ===========  ==========  ===================  ===================
trim_step              at most 8 mV     7.90 mV      7.90 mV     7.90 mV              7.90 mV
trim_span              at least 120 mV  122.2 mV     122.1 mV    122.0 mV             122.2 mV
trim_step_mismatch     at most 8 mV     7.92 mV      7.92 mV     7.92 mV              7.92 mV
trim_span_mismatch     at least 120 mV  121.7 mV     121.7 mV    121.6 mV             121.7 mV
comparator_low_supply  reads as pump    yes          yes         yes                  yes
backward_charge        at most 1%       0.045%       0.691%      0.827%               0.020%
pump_current (1.1 V)   at least 165 uA  231.0 uA     293.2 uA    276.2 uA             238.2 uA
=====================  ===============  ===========  ==========  ===================  ===================

Over the nominal run and the eight mismatch samples at each crossing, the
steps lay between 7.83 mV and 7.92 mV and the smaller span between
121.6 mV and 122.3 mV. The backward charge now integrates each core switch
by its direction, and is largest at ss_res_low_cap_high, at 0.83% through
the output switch of segment B's first side.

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

Results for v0.3
----------------

All figures below come from one run of ``tclsh scripts/crossings.tcl -jobs 1`` on v0.3,
which took 1119 s of wall time beside a CI run. Every run finished, every row
was met at every crossing, and no block stopped working. The drivers bench was
then run once more at each crossing (``signoff sim sweeps/crossings.toml
drivers --corner CORNER``), after its skew measure was changed to take the
first crossing after each flip and the last NMOS of each A plate driver went
from 4 um to 4.8 um (design review, M8), and its figures below come from those
four runs. The precharge bench was run again too, after its switch changed, as
its section says.

=====================  ===============  ===========  ==========  ===================  ===================
Row                    Limit            ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=====================  ===============  ===========  ==========  ===================  ===================
trim_step              at most 8 mV     7.93 mV      7.90 mV     7.94 mV              7.90 mV
trim_span              at least 120 mV  122.4 mV     121.9 mV    122.1 mV             121.6 mV
comparator_low_supply  reads as pump    yes          yes         yes                  yes
backward_charge        at most 1%       0.023%       0.588%      0.438%               0.033%
pump_current (1.1 V)   at least 165 uA  231.0 uA     293.2 uA    276.2 uA             238.2 uA
=====================  ===============  ===========  ==========  ===================  ===================

The backward charge is largest at ff_hot_1v1, at 0.59% of the forward
charge. It was 0.91% there before the last NMOS of each plate driver was
narrowed.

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
Plate skew, A                  0.17 ns      0.08 ns     0.46 ns              0.05 ns
Plate skew, B                  0.19 ns      0.25 ns     0.31 ns              0.25 ns
Plate fall 80% to 20%, A       4.29 ns      0.74 ns     0.73 ns              5.09 ns
Plate fall 80% to 20%, B       6.05 ns      2.11 ns     1.46 ns              6.80 ns
TICK width                     6.77 ns      6.14 ns     14.59 ns             4.71 ns
TICKD after TICK               14.28 ns     12.74 ns    25.23 ns             10.05 ns
Idle current                   1.46 uA      -0.85 uA    1.31 uA              3.14 uA
Forward charge per packet      53.9 pC      33.2 pC     28.7 pC              63.1 pC
Backward charge                0.023%       0.588%      0.438%               0.033%
=============================  ===========  ==========  ===================  ===================

Precharge
~~~~~~~~~

mosdub_precharge contains no kit resistor and only one small capacitor, so
at ss_res_low_cap_high and ff_res_high_cap_low it behaves almost as at
ss_cold and ff_hot. Its figures below come from ``signoff sim
sweeps/crossings.toml precharge --corner CORNER``, run once at each crossing
after the switch was widened to 4000 um and the detector was given its
capacitor on x.

=============================  ===========  ==========  ===================  ===================
Figure                         ss_cold_1v4  ff_hot_1v1  ss_res_low_cap_high  ff_res_high_cap_low
=============================  ===========  ==========  ===================  ===================
CHARGED after PRECHARGE        90 ns        131 ns      495 ns               58 ns
Output at CHARGED              1.360 V      1.079 V     1.076 V              1.350 V
VIN minus output at CHARGED    33.3 mV      16.1 mV     18.8 mV              43.7 mV
Peak inrush                    120.1 mA     74.0 mA     17.3 mA              199.1 mA
CHARGED held                   yes          yes         yes                  yes
CHARGED on re-enable           12.6 ns      14.5 ns     25.8 ns              8.8 ns
Output drop on re-enable       0.003 mV     0.002 mV    0.0003 mV            0.011 mV
Peak reverse current           1.40 uA      1.02 uA     0.61 uA              1.63 uA
Idle current from VIN          0.012 nA     -0.20 nA    0.008 nA             10.1 nA
Idle current from VOUT         0.008 nA     8.02 nA     0.009 nA             3.84 nA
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

At ff_res_high_cap_low each A plate bounces through half of VIN on its
edge, crossing it three times within 0.3 ns. Counted from the start of the
deck, those extra crossings paired edges 100 ns apart and gave a skew of
99.9 ns, and a bounce of plate A2 on its first flip gave 200 ns at
ss_cold_1v4. The drivers bench now takes the first crossing after each flip.

In a copy of the drivers deck at ff_res_high_cap_low, before the last NMOS of
each driver was halved, the falling A plate drops from 1.40 V to 0.30 V in
about 0.3 ns while its flying node floats, and the flying nodes fall to
between 0.73 V and 0.79 V, about 0.65 V below VIN, before their NMOS devices
hold them. The rising partner reaches 2.59 V. The two flying nodes are at most
1.63 V apart, under the kit's 1.95 V. The drivers bench prints no figure for
this undershoot.

The negative idle current at ff_hot_1v1 is real. The bench's idle window
includes the pump's VIN pin, and with the phases held 2.85 uA flows from the
held 1.80 V output back through the extracted pump into VIN at ff, 70 C and
1.1 V, against 2.0 uA drawn by the drivers. At ff_hot (1.4 V) the same path
carries 1.90 uA.

The figures of the last three paragraphs come from copies of the generated
drivers deck that save the plates, the flying nodes and the pump's pin
currents. They were run in plain ngspice with signoff's settings, and they are
not part of the repository.
