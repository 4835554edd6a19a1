Coarser step window at the fast corner
======================================

A first timing of one microsecond of the high-range full-load case at tt, with ctrl as event cells, gave 12.9 s with the step window's corners 125 ps apart, 7.5 s at 250 ps and 6.6 s with no window. The window's corners were then set 250 ps apart at every corner, and `make convergence` compared that with 125 ps.

At tt and ss_cold the function bench moved by at most 0.1 mV. At ff_hot, 1.4 V, the low-range cases fired two packets on one crossing of the trip level (packets_max 2 against 1 with 125 ps), and the low-range full-load mean read 1.8083 V against 1.8080 V. This is the damping of the StrongARM's regeneration described in comparator-hysteresis.rst. The fast process regenerates quickest, so the longer steps after each corner damped it there first.

The fast process now keeps its own window with corners 125 ps apart (step_window_fast), and tt and the slow process use 250 ps. `make convergence` halves each window, so the fast corner's study compares 125 ps with 62.5 ps (doc/convergence.rst).

The first timing overstated the window's cost. Those runs took the same Newton iterations as later ones but ran up to 40% slower an iteration, because other runs shared the machine. `make profile` on a quiet machine counts 16,618 iterations at 125 ps, 15,326 at 250 ps and 14,667 with no window, so the wider spacing saves about 8% of a run, not 40%. Time a deck by its iterations and its load time per iteration, and never by one wall time.
