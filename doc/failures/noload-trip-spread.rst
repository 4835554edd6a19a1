No-load mean refused at 1.1 V
=============================

The first clean-clone CI run of the revision gave no trimmed error for five
regulation runs, because the no-load measurement stopped with an error.

In four mismatch samples at tt and 1.1 V the comparator pumped at an output
up to 0.45 mV above one at which it held. The tap lags a packet by about one
decision, so the output at which the comparator trips depends on what the
output did just before. At 1.1 V in the low range a packet lifts the output
by only about two droops of the 20 uA bench pull, so the pump fires on every
other decision and the lag never settles. The trip level allowed 0.25 mV.

At ff_hot and 1.1 V in the low range the pump fired on two decisions in a
row under the pull, and the lift of a packet refused packets that come
together.

The no-load trip level now allows a spread of 0.6 mV (``trip_spread`` in
benches/bench.tcl), and the mean, which takes the middle of the bracket,
moves by at most half of it. packets_per_decision keeps its 0.25 mV. Packets
on decisions in a row now share the lift measured over the decisions from
the first to two after the last (tests/measure.test). Recomputed from the
tables of that CI run, every no-load case gives a mean, and the widest
spread is 0.45 mV.
