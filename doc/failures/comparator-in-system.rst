Comparator undecided in the whole-circuit run
=============================================

In the whole-regulator runs at the simulator's default trtol of 7, the comparator sometimes left VALID low with its input a few millivolts from the threshold. Its own bench resolves 1 mV in 2.2 ns with a 50 ps time step. An undecided strobe reads as pump, which added packets, and two in a row at enable started the precharge against a charged output in the re-enable case at tt (reenable_minimum 1.101 V).

The long time steps that the default error control allowed damped the latch's regeneration, the same fault of the simulator as in ff-double-flips.rst. With trtol 1 the startup bench in the whole `signoff run` holds the re-enabled output at 1.813 V at tt, 1.795 V at ss_cold and 1.813 V at ff_hot, and the row is met.
