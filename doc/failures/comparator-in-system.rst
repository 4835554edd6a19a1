Comparator undecided in the whole-circuit run
=============================================

In the whole-regulator runs the comparator sometimes leaves VALID low with its input a few millivolts from the threshold. Its own bench resolves 1 mV in 2.2 ns with a 50 ps time step. The whole-circuit runs take longer steps, and the Gear integration then damps the latch's regeneration, so the strobe ends undecided. An undecided strobe reads as pump, which adds packets, and two in a row at enable started the precharge against a charged output in the re-enable case at tt (reenable_minimum 1.101 V). A 100 ps step limit on the whole circuit would cost about ten times the CPU time. The row stays in signoff/pending.
