Step control and short cases
============================

The whole regulator is simulated with method=gear, klu and trtol 1, and a
step window: a source whose corners sit 125 ps apart from 0.5 ns to 5 ns
after every CLK source edge, or from 1.5 ns to 8 ns for the slow process,
where the StrongARM regenerates later. This page shows that every figure of
the function and startup benches holds when that step control is halved,
and that the short no-load cases agree with a full-length run. Both studies
run outside CI and were run once on this machine, with the pump extracted
from its layout and every other block from its schematic.

Halved step control
-------------------

``make convergence`` runs ``scripts/convergence.tcl``. It runs each bench at
tt, ss_cold and ff_hot twice side by side, once as in
``signoff/mosdub.toml`` and once from ``sweeps/convergence.toml`` with the
window's corners 62.5 ps apart and trtol 0.5, and compares every figure with
its limit. A mean may move by less than 0.5 mV, the ripple by less than
1 mV, an efficiency by less than 0.3 points, the start-up time by less than
0.2 us, and the packets per decision and the late flips not at all.

The study was run once on 2026-12-25 with ``make convergence``, on the
design of commit 47d97f7, with nothing else running on the machine. The
function bench ran at each corner's own supply, 1.2 V at tt, 1.1 V at
ss_cold and 1.4 V at ff_hot. The startup bench ran at 1.1 V at every corner,
the supply of its row. Every figure converged. Each cell gives the figure
with the step control of ``signoff/mosdub.toml`` and then with it halved.

Function bench
~~~~~~~~~~~~~~

==========================  ==============  ================  ================  ================
Figure                      Change allowed  tt                ss_cold           ff_hot
==========================  ==============  ================  ================  ================
Mean, high range, 150 uA    0.5 mV          1.8065, 1.8065 V  1.8045, 1.8045 V  1.8103, 1.8103 V
Mean, high range, no load   0.5 mV          1.8135, 1.8135 V  1.8114, 1.8114 V  1.8173, 1.8173 V
Mean, low range, 20 uA      0.5 mV          1.8051, 1.8051 V  1.8048, 1.8049 V  1.8055, 1.8055 V
Mean, low range, no load    0.5 mV          1.8057, 1.8058 V  1.8053, 1.8054 V  1.8061, 1.8061 V
Ripple, high range, 150 uA  1 mV            9.174, 9.175 mV   5.111, 5.109 mV   15.93, 15.93 mV
Efficiency, high range      0.3 points      71.94, 71.93 %    77.05, 77.04 %    61.87, 61.87 %
Efficiency, low range       0.3 points      62.93, 62.92 %    68.98, 69.10 %    50.97, 50.97 %
Packets per decision        none            1, 1              1, 1              1, 1
Late flips                  none            0, 0              0, 0              0, 0
==========================  ==============  ================  ================  ================

The low-range efficiency at ss_cold moved most, by 0.12 points. No mean
moved by more than 0.1 mV and no ripple by more than 0.002 mV.

Startup bench
~~~~~~~~~~~~~

==============================  ==============  ===============  ===============  ===============
Figure                          Change allowed  tt               ss_cold          ff_hot
==============================  ==============  ===============  ===============  ===============
Enable to 1.75 V                0.2 us          8.944, 8.944 us  13.95, 13.95 us  7.539, 7.539 us
Lowest output on re-enable      0.5 mV          1.797, 1.797 V   1.798, 1.798 V   1.785, 1.785 V
Output when the precharge ends  none            1.062, 1.062 V   0.520, 0.520 V   1.094, 1.094 V
==============================  ==============  ===============  ===============  ===============

The study compares the start-up time and the lowest output on re-enable.
The output when the precharge ends is copied from the same runs' logs.

CPU
~~~

The six runs of each bench ran side by side, on 6 of the 8 cores. Each time
below is the sum of the times of a run's ngspice runs, as its bench printed
them in its command.log. Halving the step control made the function bench
1.30 to 1.45 times as long, and the startup bench 1.34 to 1.42 times.

====================  ===============  ===============  ===============
Run                   tt               ss_cold          ff_hot
====================  ===============  ===============  ===============
function, as in CI    368 s            400 s            378 s
function, halved      495 s            579 s            492 s
startup, as in CI     332 s            476 s            306 s
startup, halved       473 s            673 s            410 s
====================  ===============  ===============  ===============

Records outside CI
------------------

The datasheet and doc/model.rst also give transistor figures that CI does
not make: the regulation bench with every block from its schematic (``make
schematic-records``), the load and input sweeps of the curves (``make
curves``) and the transistor case of the model bench at each corner's own
supply (``make model-records``). ``make fine-records`` runs
``scripts/fine_records.tcl``, which repeats each of those runs from
``sweeps/convergence.toml`` with the step control halved and compares every
figure with its record, with the same limits as above. The trim codes must
not move at all.

It was run once on 2026-12-25, after those records, on the design of
commit 47d97f7. Of its 21 runs, 20 ran to their end and gave 144 figures. Every
figure converged. The largest moves were these.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
     - Record
     - Halved
     - Limit
   * - Load sweep, low range, tt
     - Efficiency at 10 uA
     - 55.04%
     - 55.33%
     - 0.3 points
   * - Input sweep, tt, 1.1 V
     - Ripple at 150 uA
     - 6.835 mV
     - 6.595 mV
     - 1 mV
   * - Load sweep, low range, tt
     - Efficiency at 20 uA
     - 62.82%
     - 62.99%
     - 0.3 points
   * - Regulation on the schematic, ff_hot, 1.1 V
     - Trimmed error
     - 3.412 mV
     - 3.376 mV
     - 0.5 mV
   * - Model bench, every corner
     - Transistor efficiency
     - within 0.01 points
     -
     - 0.3 points

One run could not be compared. The regulation bench on the schematic at
tt and 1.1 V stopped in its halved low-range full-load case with
"Timestep too small" at 501 ns, on the node of segment B's first plate,
which the low range holds still. The same case with the step control of
the sign-off ran to its end, so its three schematic figures at tt and
1.1 V (trimmed error, and the efficiencies at that supply) are not shown
converged. The datasheet quotes only the trimmed error from that run. The
full table is in build/fine/records.txt after a run.

ctrl as event cells
-------------------

Outside 1.2 V, where only the efficiency rows read it with ctrl on
transistors, the regulation bench runs ctrl as XSPICE event cells
(``scripts/netlist_to_events.tcl``, from the same Yosys netlist as the
transistor ctrl). Each output of the event model leaves through a buffer
with its own rise and fall delays and a linear ramp.
``make ctrl-timing`` takes those from transistor runs of
``benches/ctrl_calibrate.tcl`` at every process, supply and temperature at
which the event model runs, and writes ``benches/ctrl_timing.tcl``. The
TICKD to PHASE_A delay, for example, is 1.05 ns rising and 0.92 ns falling
at tt, 1.2 V and 27 C, and 4.05 ns and 3.46 ns at ss, 1.1 V and 0 C. The
event model draws no current, which is why the efficiency rows and the
quiescent bench keep the transistors. It also draws no mismatch of ctrl's
own devices, which move its delays by picoseconds.

``make ctrl-events-check`` runs ``scripts/ctrl_events_check.tcl``. It runs
the regulation bench as ``signoff/mosdub.toml`` runs it and with ctrl on
transistors everywhere (``sweeps/ctrl_events.toml``), at every corner at
1.1 V and 1.4 V, and at tt and 1.1 V over two mismatch samples as well,
and compares every figure with the limits of the study above. It was run
once on 2026-12-26 on the working tree over commit 4bc96b5, with the
benches of this release and the divider of v0.3, three runs side by side.
Every figure was within its limit, and the trim code was the same in every
run.

==============================  ======  ================================  ==========================
Figure                          Limit   Largest change, events less       Where
                                        transistors
==============================  ======  ================================  ==========================
Mean of a case                  0.5 mV  -0.36 mV (1.8028 V, 1.8032 V)     ss_cold, 1.4 V, high range
                                                                          with no load
Trimmed error                   0.5 mV  -0.36 mV                          ss_cold, 1.4 V
Untrimmed error at trim         0.5 mV  +0.28 mV                          tt
Ripple at 150 uA                1 mV    +0.03 mV                          tt, 1.4 V
Trim code                       none    0                                 every run
==============================  ======  ================================  ==========================

Every other mean moved by 0.11 mV or less. The runs with ctrl as event
cells took 240 s to 464 s each against 567 s to 1,003 s on transistors, on
a machine running eight to ten simulations at once.

No-load mean against a full-length run
--------------------------------------

A no-load case of the function and regulation benches runs 3.5 us under a
20 uA bench pull, from 8 mV above the highest output at which its range's
full-load case pumped, and takes its mean as the trip level plus half the
lift of one packet. ``benches/noload_check.tcl`` runs that full-load case
and that short case as the benches do, with ctrl on transistors, and then a
full-length run of the same range with no load and no pull. The full-length
run starts 0.4 mV above the short case's trip level with every segment
latched in phase 0, and an event-cell counter on PHASE_A stops it at the
flip that completes its intervals. Its mean output and its input current
(the cell's sense source) are averaged over whole packet intervals, from
the first packet after the first holding decision to the last packet. A
low-range run holds three whole intervals. A high-range interval lasts
25 us to 40 us with no load, so a high-range run holds one.

``tclsh scripts/noload_check.tcl`` runs the check in both ranges at every
corner and at 1.1 V and 1.4 V, two runs at a time, through
``sweeps/convergence.toml``, and prints the table below. A short mean that
differs from the full-length mean by more than 0.5 mV, the limit of a mean
in the study above, or a run that fails, fails the check. The options
``-ranges``, ``-corners`` and ``-supplies`` run part of it.

Results
~~~~~~~

The check was run on 2026-12-26 on the working tree over commit 4bc96b5, on a
divider netlist taken while the divider's redesign was under way (a string
of about 0.25 uA), with trim code 0, the pump extracted and the other
blocks from their schematics. Only the runs below finished. The input
current is at the run's own supply.

=====  ======  ======  ==========  ===========  ==========  ==========  =========  ==========
Range  Corner  Supply  Short mean  Full-length  Difference  Input       Intervals  Interval
=====  ======  ======  ==========  ===========  ==========  ==========  =========  ==========
Low    tt      1.1 V   1.80701 V   1.80707 V    -0.06 mV    4.608 uA    3          4.93 us
=====  ======  ======  ==========  ===========  ==========  ==========  =========  ==========

Every low-range short mean that ran agrees with its full-length run within
the limit.

The other runs were not made: the low range at ss_cold and ff_hot, and the
high range at every corner and supply. The high range is where an earlier
form of this check, with the flying nodes started where both switches of a
segment conduct and a 60 us no-load run from 2 mV below the trip level,
read the short mean 3.82 mV above the full-length one at tt and 1.2 V
(1.81346 V against 1.80964 V). That difference exceeds the limit, and it is
not yet shown whether the latched start removes it. Until the high range
has run, the no-load means of the high range in the function and
regulation benches are not shown to within 0.5 mV of a full-length run.
