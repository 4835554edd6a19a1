Coarser step window at the fast corner
======================================

`make profile` showed that the step window, corners 125 ps apart over the comparator's regeneration after every CLK edge, took about 40% of a whole-regulator run (12.9 s against 7.5 s at 250 ps for 1 us at tt with ctrl as event cells). The window's corners were set 250 ps apart at every corner, and `make convergence` compared that with 125 ps.

At tt and ss_cold the function bench moved by at most 0.1 mV. At ff_hot, 1.4 V, the low-range cases fired two packets on one crossing of the trip level (packets_max 2 against 1 with 125 ps), and the low-range full-load mean read 1.8083 V against 1.8080 V. This is the damping of the StrongARM's regeneration described in comparator-hysteresis.rst. The fast process regenerates quickest, so the longer steps after each corner damped it there first.

The fast process now keeps its own window with corners 125 ps apart (step_window_fast), and tt and the slow process use 250 ps. `make convergence` halves each window, so the fast corner's study compares 125 ps with 62.5 ps (doc/convergence.rst).
