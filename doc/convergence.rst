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

No-load mean against a full-length run
--------------------------------------

A no-load case runs 3.5 us under a 20 uA bench pull and takes its mean as
the trip level plus half the lift of one packet. ``make noload-check`` runs
``benches/noload_check.tcl`` at tt in each range. It takes the short mean as
the benches do, and then runs with no load for 60 us from 2 mV below the trip
level, long enough for whole settled packet intervals, and averages over
them.

``make noload-check`` was run once on 2026-12-25 at tt and 1.2 V, with
trim code 0, on the design of commit 47d97f7. Its two ``signoff sim``
commands ran side by side, and each long run took about 1,140 s.

=====================  ================  ===============  ==========  =====================
Range                  Short mean        Full-length      Difference  Long run
=====================  ================  ===============  ==========  =====================
High, both segments    1.81346 V         1.80964 V        +3.82 mV    2 packets in 60 us
Low, segment A         1.80573 V         1.80557 V        +0.17 mV    16 packets in 60 us
=====================  ================  ===============  ==========  =====================

The low range agrees. In the high range the short mean reads 3.8 mV high. In
the full-length run the first packet, at 0.5 us, lifted the output by 18.4
mV, and the second, after 39 us with no packet, by only 10.2 mV. Each lift
is read from the run's table over 0.4 us after the phase flip, with the
droop added back. The likely cause is that the flying capacitors lose charge
while the pump idles, so that a packet after a long interval moves less than
the first packet of a short case, whose flying capacitors start from the
operating point. The run saved no flying-node voltage, so this was not read.
With no load the output droops by 0.41 mV a microsecond, and a high-range
interval lasts about 25 us to 40 us.

Every no-load mean of the high range in the function and regulation
benches is therefore taken from the larger packet, and reads up to about
4 mV high at tt. In the clean-clone CI run of commit 6ac919a every
no-load mean of the high range lay at least 3.4 mV above 1.800 V, where a
mean 3.8 mV lower would lie no further from 1.800 V, so the error rows read
pessimistically.
The real-number model of the next release is to give the no-load interval
at every corner.

