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

The study was run once on 2026-12-25 (``tclsh scripts/convergence.tcl
-benches function`` and then ``-benches startup``). The function runs were
made before the precharge switch was widened (design review, M11), and every
function case starts with the output charged, where that switch is off.
Both benches ran with a last NMOS of 4 um in the A plate drivers, which is
now 4.8 um (design review, M8), and the study was not run again after that
change. Each bench ran at its corner's own supply: 1.2 V at tt,
1.1 V at ss_cold and 1.4 V at ff_hot. Every figure converged. Each cell
gives the figure with the step control of ``signoff/mosdub.toml`` and then
with it halved.

Function bench
~~~~~~~~~~~~~~

==========================  ==============  ================  ================  ================
Figure                      Change allowed  tt                ss_cold           ff_hot
==========================  ==============  ================  ================  ================
Mean, high range, 150 uA    0.5 mV          1.8064, 1.8064 V  1.8044, 1.8046 V  1.8102, 1.8102 V
Mean, high range, no load   0.5 mV          1.8135, 1.8135 V  1.8113, 1.8115 V  1.8172, 1.8172 V
Mean, low range, 20 uA      0.5 mV          1.8051, 1.8052 V  1.8048, 1.8049 V  1.8055, 1.8055 V
Mean, low range, no load    0.5 mV          1.8057, 1.8058 V  1.8053, 1.8054 V  1.8060, 1.8060 V
Ripple, high range, 150 uA  1 mV            9.18, 9.18 mV     5.091, 5.044 mV   16.09, 16.09 mV
Efficiency, high range      0.3 points      71.94, 71.94 %    77.06, 77.06 %    61.86, 61.86 %
Efficiency, low range       0.3 points      63.04, 63.04 %    69.01, 68.98 %    51.02, 51.03 %
Packets per decision        none            1, 1              1, 1              1, 1
Late flips                  none            0, 0              0, 0              0, 0
==========================  ==============  ================  ================  ================

The ripple at ss_cold moved most, by 0.047 mV. No mean moved by more than
0.2 mV and no efficiency by more than 0.03 points.

Startup bench
~~~~~~~~~~~~~

==============================  ==============  ==============  ===============  ===============
Figure                          Change allowed  tt              ss_cold          ff_hot
==============================  ==============  ==============  ===============  ===============
Enable to 1.75 V                0.2 us          6.07, 6.07 us   13.98, 13.98 us  2.527, 2.527 us
Output when the precharge ends  none            1.194, 1.194 V  0.520, 0.520 V   1.392, 1.392 V
Lowest output on re-enable      none            1.798, 1.798 V  1.798, 1.798 V   1.798, 1.798 V
==============================  ==============  ==============  ===============  ===============

The study compares only the start-up time. The other two figures are
copied from the same runs' logs.

CPU
~~~

The six runs of each bench ran side by side, the function runs beside the
end of a clean-clone CI run and the startup runs beside a whole ``signoff
run`` of the regulator and the no-load check, with the machine loaded to up
to twice its 8 cores. Their times are wall times, so they count only as
ratios. Halving the step control made the function bench 1.20 to 1.33 times
as long, and the startup bench's start from a discharged output 1.25 to 1.36
times.

====================  ===============  ===============  ===============
Run, wall time        tt               ss_cold          ff_hot
====================  ===============  ===============  ===============
function, as in CI    507 s            538 s            513 s
function, halved      631 s            716 s            617 s
startup, as in CI     1191 s           1653 s           912 s
startup, halved       1484 s           2164 s           1230 s
====================  ===============  ===============  ===============

No-load mean against a full-length run
--------------------------------------

A no-load case runs 3.5 us under a 20 uA bench pull and takes its mean as
the trip level plus half the lift of one packet. ``make noload-check`` runs
``benches/noload_check.tcl`` at tt in each range. It takes the short mean as
the benches do, and then runs with no load for 60 us from 2 mV below the trip
level, long enough for whole settled packet intervals, and averages over
them.

``make noload-check`` was run once on 2026-12-25 at tt and 1.2 V, with
trim code 0, beside a whole ``signoff run`` of the regulator.

=====================  ================  ===============  ==========  =====================
Range                  Short mean        Full-length      Difference  Long run
=====================  ================  ===============  ==========  =====================
High, both segments    1.81356 V         1.80966 V        +3.91 mV    2 packets in 60 us
Low, segment A         1.80572 V         1.80556 V        +0.16 mV    16 packets in 60 us
=====================  ================  ===============  ==========  =====================

The low range agrees. In the high range the short mean reads 3.9 mV high.
In the full-length run the first packet, at 0.5 us, lifted the output by
18.3 mV, and the second, after 39 us with no packet, by only 10.3 mV. The
flying capacitors lose charge while the pump idles, so a packet after a
long interval moves less than the first packet of a short case, whose
flying capacitors start from the operating point. With no load the output
droops by 0.41 mV a microsecond, and a high-range interval lasts about
25 us to 40 us.

Every no-load mean of the high range in the function and regulation
benches is therefore taken from the larger packet, and reads up to about
4 mV high at tt. In the first clean-clone CI run of this revision every
no-load mean of the high range lay at least 2.5 mV above 1.800 V, where a
mean 3.9 mV lower would lie no further from 1.800 V, so the error rows read
pessimistically.
The real-number model of the next release is to give the no-load interval
at every corner.

Each long run took about 2,750 s of wall time for 60 us.
