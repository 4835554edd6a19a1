Double phase flips at ff_hot
============================

The first whole `signoff run` showed PHASE_A flipping twice within 2 ns on some TICKDs at ff_hot (1.4 V). Each pair of flips moves no charge and costs two plate swings, so the pump ran on every decision and the untrimmed mean output fell to 1.65 V to 1.70 V (function_corners 271.9 mV, packets_per_decision 152). tt and ss_cold flipped once a TICKD.

The cause is the simulator, not the circuit. A 0.45 us run of the function deck at ff_hot with the internal nodes of the PHASE_A flip-flop saved shows its slave latch flipping while TICKD is low and the slave is opaque, and later its master flipping while TICKD is still high. Each flip falls inside a single time step of 0.6 ns to 1.4 ns, taken while the slow RC taps of the drivers' TICKD generator were crossing. No clock, reset or supply moved at those instants.

The truncation-error control decides those steps. Runs of the function deck at ff_hot, full load, compared the options.

=========================  ===============================================  ========
Option                     PHASE_A flips                                    Time
=========================  ===============================================  ========
Gear, trtol 7 (default)    doubled                                          1.0
Gear, reltol 5e-4          doubled                                          1.7
Gear, chgtol 1e-16         doubled                                          2.2
Gear, trtol 3              clean over 1.5 us, doubled at 2.1 us in 15 us    1.3
Gear, trtol 2              doubled in 15 us
Gear, trtol 1              clean over 15 us                                 1.8
trapezoidal                doubled in 15 us, and VOUT rose with no packet   0.7
=========================  ===============================================  ========

Time is the wall time of the 1.5 us run against the default, with four to six runs side by side on the 8-core machine. The 15 us runs are the full-load case of the function deck at ff_hot. With trapezoidal integration the no-load case at tt also rose from 1.86 V to 1.90 V over 15 us with no phase flip.

The configuration now sets trtol 1. It costs about 1.8 times the CPU time of every transistor run.
