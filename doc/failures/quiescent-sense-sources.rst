Slow quiescent run from picoampere sense sources
================================================

The quiescent bench puts a zero-volt sense source on every supply pin of every block, so that the VIN and VOUT domains can be read apart. Several of those sources carry only picoamperes, the comparator's and the divider's VIN pins among them. At the default current tolerance of 1 pA the simulator needed about 24 Newton iterations a time point instead of 5, and a 1 us run took 197 s against 25 s for the same circuit without the sources. The 20 us run of the first release hit its 90 minute limit in CI, so no quiescent figure was printed and the run failed.

The deck now sets the current tolerance to 100 pA. The same 1 us run then takes 36 s. 100 pA is five orders below the 10 uA limit.
