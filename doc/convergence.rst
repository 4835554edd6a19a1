Step control and short cases
============================

The whole regulator is simulated with method=gear, klu and trtol 1, and a
step window: a source whose corners sit 250 ps apart from 0.5 ns to 5 ns
after every CLK source edge, or from 1.5 ns to 8 ns for the slow process,
where the StrongARM regenerates later. The fast process regenerates
quickest and keeps corners 125 ps apart. This page shows that every figure
of the whole-regulator benches holds when that step control is halved,
that the short no-load cases agree with full-length runs, and that ctrl as
event cells gives the figures of ctrl on transistors. The studies run
outside CI, on this machine, with the pump extracted from its layout and
every other block from its schematic.

Step window
-----------

``make profile`` runs ``benches/profile.tcl``: one microsecond of the
high-range full-load case at tt and 1.2 V, with ngspice's own counters,
with the step window of the sign-off, with the halved window of the study
below, and with none. It was run on 2026-12-26 on the design of commit
6830977, on a quiet machine. The load time is ngspice's own count of the
time spent evaluating devices.

=======================  ==========  ===========  =========  =============
Step window              Iterations  Time points  Load time  Analysis time
=======================  ==========  ===========  =========  =============
Corners 250 ps apart     15,326      3,597        7.21 s     10.41 s
Corners 125 ps apart     16,618      4,238        7.92 s     11.53 s
None                     14,667      2,880        6.95 s     10.05 s
=======================  ==========  ===========  =========  =============

The window at 250 ps costs about 4% of a run, and at 125 ps about 13%. A
first timing by wall time alone, with other runs on the machine, had put
the window at 125 ps near half of a run, and that led to the wider
spacing. The same deck ran up to 40% slower an iteration in that timing,
so time a deck by its iterations and never by one wall time.

The same bench runs each block alone between fixed supplies and gives its
device evaluation an iteration, and from those each block's share of the
whole regulator.

========================  =======================  =============  ==================
Block                     Evaluation an iteration  Share, events  Share, transistors
========================  =======================  =============  ==================
mosdub_divider            0.136 ms                 32.7%          19.1%
mosdub_drivers            0.095 ms                 22.8%          13.3%
mosdub_pump               0.078 ms                 18.6%          10.9%
mosdub_comparator         0.068 ms                 16.4%          9.6%
mosdub_precharge          0.039 ms                 9.3%           5.4%
mosdub_ctrl, transistors  0.298 ms                                41.7%
mosdub_ctrl, event cells  0.001 ms                 0.2%
========================  =======================  =============  ==================

The share columns give each block's part of the sum, with ctrl as event
cells and with ctrl on transistors. The divider holds 92 transistors, in
its tap-select tree and the switches of its MIM bank, against the
comparator's 57, beside its 243 resistors. Its cost was not split between
the two. The whole case with ctrl as event cells took
7.21 s of device evaluation and 10.41 s of analysis, and with ctrl on
transistors 12.90 s and 18.81 s.

Up to v0.3 the window's corners sat 125 ps apart at every corner. With
250 ps at every corner the function bench at ff_hot fired two packets on
one decision in the low range, so the fast process keeps 125 ps
(doc/failures/step-window-fast.rst).

Halved step control
-------------------

``make convergence`` runs ``scripts/convergence.tcl``. It runs each bench
twice side by side, once as in ``signoff/mosdub.toml`` and once from
``sweeps/convergence.toml`` with the window's corners twice as close and
trtol 0.5, and compares every figure with its limit. A mean may move by
less than 0.5 mV, a trimmed or untrimmed error by less than 0.5 mV, the
ripple by less than 1 mV, an efficiency by less than 0.3 points, the
start-up time by less than 0.2 us, a stress by less than 10 mV, the
no-load input current by less than 0.1 uA, and the packets per decision,
the late flips and the trim code not at all. A run that fails fails the
study.

It covers every bench of the whole regulator that feeds a row: the
function bench at each corner's own supply, the startup bench at 1.1 V at
every corner and at ff_hot and 1.4 V, where the start-up stress is
largest, the regulation bench at ss_cold and 1.1 V and at ff_hot and
1.4 V, its extreme corners and supplies, and the quiescent bench at tt,
its row's corner. The stress figures of the function and startup benches
are among its figures.

It was run on 2026-12-26 on the design of commit 6830977, six runs side by
side, with the noload check on two more cores. The run of the function
bench at ff_hot was repeated with ``tclsh scripts/convergence.tcl
-benches function -corners ff_hot`` after the fast process took its own
window, and the tables give that run. Every figure converged. Each cell
gives the figure with the step control of ``signoff/mosdub.toml`` and then
with it halved.

Function bench
~~~~~~~~~~~~~~

==========================  ==============  ==================  ==================  ==================
Figure                      Change allowed  tt, 1.2 V           ss_cold, 1.1 V      ff_hot, 1.4 V
==========================  ==============  ==================  ==================  ==================
Mean, high range, 150 uA    0.5 mV          1.80827, 1.80827 V  1.80612, 1.80611 V  1.81268, 1.81268 V
Mean, high range, no load   0.5 mV          1.81145, 1.81145 V  1.80910, 1.80909 V  1.81618, 1.81619 V
Mean, low range, 20 uA      0.5 mV          1.80682, 1.80682 V  1.80635, 1.80641 V  1.80796, 1.80803 V
Mean, low range, no load    0.5 mV          1.80736, 1.80736 V  1.80676, 1.80684 V  1.80851, 1.80851 V
Ripple, high range, 150 uA  1 mV            9.124, 9.124 mV     4.720, 4.720 mV     16.14, 16.15 mV
Efficiency, high range      0.3 points      72.37, 72.38 %      77.63, 77.62 %      61.98, 61.98 %
Efficiency, low range       0.3 points      66.03, 66.03 %      71.64, 71.51 %      51.13, 51.12 %
Packets per decision        none            1, 1                1, 1                1, 1
Late flips                  none            0, 0                0, 0                0, 0
Core stress                 10 mV           1.266, 1.266 V      1.126, 1.126 V      1.535, 1.535 V
==========================  ==============  ==================  ==================  ==================

The low-range efficiency at ss_cold moved most, by 0.13 points. No mean
moved by more than 0.08 mV.

Startup bench
~~~~~~~~~~~~~

==============================  ==============  ===============  ===============  ===============  ===============
Figure                          Change allowed  tt, 1.1 V        ss_cold, 1.1 V   ff_hot, 1.1 V    ff_hot, 1.4 V
==============================  ==============  ===============  ===============  ===============  ===============
Enable to 1.75 V                0.2 us          8.938, 8.938 us  13.94, 13.94 us  7.534, 7.534 us  not a row
Lowest output on re-enable      0.5 mV          1.799, 1.799 V   1.799, 1.799 V   1.798, 1.798 V   not a row
Start-up and re-enable stress   10 mV           1.123, 1.122 V   1.097, 1.097 V   1.169, 1.169 V   1.546, 1.546 V
==============================  ==============  ===============  ===============  ===============  ===============

Regulation and quiescent benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

===============================  ==============  ==================  ==================
Figure                           Change allowed  ss_cold, 1.1 V      ff_hot, 1.4 V
===============================  ==============  ==================  ==================
Trimmed mean, high, 150 uA       0.5 mV          1.79799, 1.79828 V  1.80479, 1.80480 V
Trimmed mean, high, no load      0.5 mV          1.80123, 1.80142 V  1.80835, 1.80836 V
Trimmed mean, low, 20 uA         0.5 mV          1.79837, 1.79843 V  1.80007, 1.80016 V
Trimmed mean, low, no load       0.5 mV          1.79882, 1.79898 V  1.80067, 1.80077 V
Trimmed error                    0.5 mV          2.008, 1.724 mV     8.355, 8.355 mV
Untrimmed error at trim          0.5 mV          7.544, 7.546 mV     9.019, 9.022 mV
Trim code                        none            -1, -1              -1, -1
Ripple, 150 uA                   1 mV            not a row           15.86, 15.86 mV
===============================  ==============  ==================  ==================

The trimmed error at ss_cold moved most, by 0.28 mV, because the
high-range full-load mean moved by 0.29 mV. The quiescent bench at tt and
1.2 V gave 4.679 uA and 4.653 uA, a change of 0.026 uA.

CPU
~~~

Each time below is the sum of the times of a run's ngspice runs, as its
bench printed them in its command.log, with eight runs side by side.
Halving the step control made the runs 1.18 to 1.42 times as long.

====================  ==========  ==========  ==========  ==========
Run                   tt          ss_cold     ff_hot      ff_hot 1.4
====================  ==========  ==========  ==========  ==========
function, as in CI    384 s       393 s       408 s
function, halved      477 s       507 s       530 s
startup, as in CI     329 s       486 s       333 s       250 s
startup, halved       449 s       615 s       474 s       296 s
regulation, as in CI              247 s                   378 s
regulation, halved                338 s                   495 s
quiescent, as in CI   571 s
quiescent, halved     733 s
====================  ==========  ==========  ==========  ==========

Earlier study
~~~~~~~~~~~~~

The same study of v0.3, run on 2026-12-25 on commit 47d97f7 with corners
125 ps apart against 62.5 ps at every corner, covered the function and
startup benches only. Every figure converged, and the low-range efficiency
at ss_cold moved most, by 0.12 points.

Length of the full-load cases
-----------------------------

A transient run is causal, so the first part of a full-load case is what a
shorter case would give. ``tclsh scripts/case_length.tcl FOLDER`` reads every
full-load record that a sign-off run left (the trim runs and the full-load
cases of the function, regulation and startup benches), cuts each at
shorter lengths, and prints how far the mean and the efficiency move. It
was run on the folders of the clean-clone CI run of commit 6830977, 87 records.

=====================  ===========  ========================  ==================
Case                   Cut to       Largest move of the mean  Of the efficiency
=====================  ===========  ========================  ==================
High range, 4 us       2.5 us       1.00 mV                   0.46 points
High range, 4 us       3.0 us       0.82 mV                   0.42 points
Low range, 7.5 us      4.5 us       0.60 mV                   0.33 points
Low range, 7.5 us      5.5 us       0.35 mV                   0.15 points
=====================  ===========  ========================  ==================

Every cut but the low range at 5.5 us moves a figure beyond the limits of
the study above, and that one uses 0.35 mV of the 0.5 mV. The cases keep
their lengths.

A trial clean-clone CI run of the working tree on 2026-12-26 had the
low-range full-load case cut to 5.5 us where only its mean is read. By the
times of its cases, the cut saves about 4% of the CPU of CI. Together with
the 0.29 mV that halving the step control moved a mean at ss_cold, it
would have left a mean's total move near the limit, so it was taken out
again.

Length of the short no-load cases
---------------------------------

``tclsh scripts/noload_length.tcl FOLDER`` cuts every short no-load record
that a sign-off run left a few decisions after its first, second and third
packet from regulation, as a case stopped by a flip counter would end, and
prints how far the no-load mean moves. On the 50 records of the trial run
above, a cut after the first packet moved a mean by up to 0.34 mV (tt,
1.1 V, mismatch sample 2, high range), and a cut after the second by up to
0.27 mV (tt, 1.4 V, sample 5, low range). A run of the regulation bench at
tt and 1.1 V with the high-range case stopped 360 ns after its first packet
took 36 s for that case against 45 s, because the decisions before the
first packet are the cheapest part of the case. The cut would have saved
about 2% of the CPU of CI for most of the 0.5 mV of a mean, so the cases
keep their 3.5 us.

Tolerances and the longest step
-------------------------------

Each of these ran one microsecond of the high-range full-load case at tt
and 1.2 V with ctrl as event cells (the deck of ``make profile``), six
runs side by side on 2026-12-26, and is counted in ngspice's own
iterations and time points.

==========================  ==========  ========  ========
Setting                     Iterations  Accepted  Rejected
==========================  ==========  ========  ========
As signed off               15,311      3,583     788
abstol 1e-10                15,451      3,587     825
abstol 1e-9                 15,332      3,581     804
vntol 1e-5                  14,930      3,588     792
itl4 30                     15,311      3,583     788
Longest step 2 ns           15,274      3,250     835
Longest step 5 ns           14,951      3,064     853
chgtol 3e-14                12,503      2,921     478
chgtol 1e-13                9,532       2,388     210
chgtol 3e-13                7,862       2,156     106
==========================  ==========  ========  ========

Only the charge tolerance moves the count, because it sets the truncation
error allowed on the small nodes of the latches and flip-flops. With
chgtol 1e-13 for every simulation, ``signoff sim`` of the function bench at
ff_hot gave two late flips in its high-range full-load case and two in its
low-range one (late_flips must be 0), the regulation bench at tt and 1.4 V
gave a trimmed error of 6.152 mV against 6.584 mV in the clean-clone CI run
of commit 9b0f60d, and the function bench at tt an untrimmed error of
11.16 mV against 11.45 mV. The tolerances stay as they are.

Comparator bench
----------------

The comparator bench held every step under 50 ps for its whole 8.1 us.
It now holds its steps under 50 ps by a step window (scripts/step_window.tcl)
over the stretches of each strobe period in which it reads a node or the
latch resolves, from TICK's rise to 11 ns after it and around each reading,
and lets the rest of the period take steps of up to 1 ns. ``signoff sim
signoff/mosdub.toml comparator`` at each corner, three runs side by side on
2026-12-26 on the design of commit 2166e20, took 75 s to 80 s a run. Each
cell gives the figure of the bench as run in the trial CI run above, with
every step under 50 ps, and then with the window.

==================  ==================  ==================  ==================
Figure              tt                  ss_cold             ff_hot
==================  ==================  ==================  ==================
Offset              0.791, 0.786 mV     0.789, 0.782 mV     0.888, 0.885 mV
Hysteresis          0.001, 0.001 mV     0.001, 0.002 mV     0.001, 0.000 mV
Resolve time        2.413, 2.474 ns     4.113, 4.085 ns     1.608, 1.631 ns
Split time          1.882, 1.913 ns     3.279, 3.273 ns     1.195, 1.200 ns
Unresolved strobes  0, 0                0, 0                0, 0
Supply current      0.931, 0.937 uA     0.963, 0.971 uA     0.994, 1.002 uA
Starved reads pump  1, 1                1, 1                1, 1
==================  ==================  ==================  ==================

Each trip is read between two strobes 0.1 mV apart, and the offsets moved
by under 7 uV. The times moved by up to 61 ps, within the two steps that
bracket a crossing in the two runs.
The model bench reads the offset at tt, and its agreement with the
transistors went from 1.344 points to 1.342 points.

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

Those records belong to v0.3 and were not made again for this release. The
datasheet labels them so. ``make fine-records`` was run once on 2026-12-25,
after those records, on the design of commit 47d97f7, with the step
control of v0.3 (corners 125 ps apart) against 62.5 ps. Of its 21 runs, 20 ran to their end and gave 144 figures. Every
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

The stop came from the halved window's corner times, which had been
written to four digits (doc/failures/halved-window-corners.rst). With the
times written exactly, copies of the halved high-range and low-range decks
ran to their ends. The three schematic figures were not compared again,
because the v0.3 records were not made again.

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
and compares every figure with the limits of the study above.

It was first run on 2026-12-26 on the working tree over commit 4bc96b5,
with the divider of v0.3 and the step window of v0.3, and every figure was
within its limit. It was run again on the design of commit 9b0f60d, in
three parts beside other runs: tt and ss_cold at 1.1 V and tt at 1.4 V
first, whose remaining runs were stopped to free the machine for the
closing CI run, then ``-corners ff_hot``, then ``-corners ss_cold
-supplies 1.4``. Together they cover every corner at 1.1 V and 1.4 V and
the two samples. Every figure lay within its limit, and the trim code was
the same in every run. At ss_cold and 1.4 V the full-length no-load run
gave 1.80611 V with ctrl as event cells and on transistors alike.

==============================  ======  ================================  ==========================
Figure                          Limit   Largest change, events less       Where
                                        transistors
==============================  ======  ================================  ==========================
Mean of a case                  0.5 mV  -0.20 mV (1.79799 V, 1.79819 V)   ss_cold, 1.1 V, high range
                                                                          at 150 uA
Trimmed error                   0.5 mV  +0.20 mV                          ss_cold, 1.1 V
Untrimmed error at trim         0.5 mV  -0.055 mV                         ff_hot
Ripple at 150 uA                1 mV    -0.01 mV                          tt and ff_hot, 1.4 V
Trim code                       none    0                                 every run
==============================  ======  ================================  ==========================

Leaving out the full-length no-load run at ss_cold and 1.4 V, the
regulation bench took 234 s to 411 s of ngspice time a run with ctrl as
event cells and 431 s to 754 s with ctrl on transistors, 1.7 to 1.9 times
as long.

No-load mean against a full-length run
--------------------------------------

A no-load case of the function and regulation benches runs 3.5 us under a
20 uA bench pull, from 8 mV above the highest output at which its range's
full-load case pumped, and takes its mean as the trip level plus half the
lift of one packet. ``benches/noload_check.tcl`` runs that full-load case
and that short case as the benches do, with ctrl on transistors, and then a
full-length run of the same range with no load and no pull. The full-length
run starts 1.0 mV above the short case's trip level with every segment
latched in phase 0, and an event-cell counter on PHASE_A stops it at the
flip that completes its intervals. Its mean output and its input current
(the cell's sense source) are averaged over whole packet intervals, from
the first packet after the first holding decision to the last packet. A
low-range run holds three whole intervals. A high-range interval lasts
8 us to 70 us with no load, so a high-range run holds one.

``tclsh scripts/noload_check.tcl`` runs the check in both ranges at every
corner and at 1.1 V and 1.4 V, two runs at a time, through
``sweeps/convergence.toml``, and prints the table below. A short mean that
differs from the full-length mean by more than 0.5 mV, the limit of a mean
in the study above, or a run that fails, fails the check. The options
``-ranges``, ``-corners`` and ``-supplies`` run part of it.

Results
~~~~~~~

The check was run on 2026-12-26 on the design of commit 6830977, with trim
code 0, the pump extracted and the other blocks from their schematics, two
to four runs at a time beside other studies. The low range ran first with
``-ranges low``, and the high range with ``-ranges high``. Its two runs at
ff_hot stopped with too few settled intervals
(doc/failures/first-packet-unsettled.rst) and were run again with ``-corners
ff_hot`` after the full-length run's start moved from 0.4 mV to 1.0 mV above
the trip level, which does not enter the averages. The input current is at
the run's own supply.

=====  =======  ======  ==========  ===========  ==========  ========  =========  ========
Range  Corner   Supply  Short mean  Full-length  Difference  Input     Intervals  Interval
=====  =======  ======  ==========  ===========  ==========  ========  =========  ========
Low    tt       1.1 V   1.80720 V   1.80700 V    +0.18 mV    4.591 uA  3          4.97 us
Low    tt       1.4 V   1.80790 V   1.80800 V    -0.17 mV    5.010 uA  3          13.53 us
Low    ss_cold  1.1 V   1.80680 V   1.80690 V    -0.09 mV    4.382 uA  3          4.63 us
Low    ss_cold  1.4 V   1.80750 V   1.80780 V    -0.24 mV    4.639 uA  3          12.77 us
Low    ff_hot   1.1 V   1.80740 V   1.80720 V    +0.15 mV    8.659 uA  3          1.70 us
Low    ff_hot   1.4 V   1.80850 V   1.80860 V    -0.11 mV    9.732 uA  3          6.73 us
High   tt       1.1 V   1.80980 V   1.80970 V    +0.15 mV    4.781 uA  1          24.90 us
High   tt       1.4 V   1.81450 V   1.81500 V    -0.47 mV    5.270 uA  1          69.60 us
High   ss_cold  1.1 V   1.80910 V   1.80920 V    -0.14 mV    4.526 uA  1          23.40 us
High   ss_cold  1.4 V   1.81290 V   1.81400 V    -1.12 mV    4.859 uA  1          66.70 us
High   ff_hot   1.1 V   1.81030 V   1.81030 V    -0.05 mV    8.861 uA  1          8.50 us
High   ff_hot   1.4 V   1.81620 V   1.81580 V    +0.34 mV    9.646 uA  1          34.80 us
=====  =======  ======  ==========  ===========  ==========  ========  =========  ========

The script prints the means to five digits and the difference from the
unrounded means. Every low-range short mean agrees with its full-length
run. In the high range the short case reads low at 1.4 V, by 0.47 mV at tt,
just within the limit, and by 1.12 mV at ss_cold, beyond it
(doc/failures/noload-high-supply.rst). So at ss_cold and 1.4 V the
regulation bench takes the high range's no-load mean from a full-length run,
and vout_trimmed reads that run there. The high range at 1.4 V over mismatch
samples, whose nominal case at tt agrees, keeps the short case. A run of
the regulation bench at ss_cold and 1.4 V (``signoff sim
signoff/mosdub.toml regulation --corner ss_cold --at vdd=1.4``) gave
1.80611 V from the full-length run, with code -1, against 1.80503 V from
the short case, and moved that corner's trimmed error from 5.034 mV to
6.107 mV. The full-length run took 721 s with ctrl as event cells.

The earlier form of this check, with the flying nodes started where both
switches of a segment conduct, read the high range's short mean 3.82 mV
above a 60 us run at tt and 1.2 V. With the segments latched, the high
range at 1.1 V agrees within 0.15 mV at every corner.
