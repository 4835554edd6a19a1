Bursts of packets after the threshold at ff_hot
===============================================

In the whole `signoff run` the function bench at ff_hot, low range, 20 uA, fired packets in runs of four. At 4.41 us the output had fallen to the threshold at 1.805 V and the first packet lifted it by 2.2 mV. The comparator still called for a packet at the next three decisions, so the output rose to 1.814 V before the pump stopped, and the same happened every 2.5 us to 3 us. The high range at 150 uA gave runs of two. packets_per_decision is therefore 5 at ff_hot against a limit of 1.

This is the case of finding 2 of the design review: the comparator acts on a tap that lags the output. The tap and the comparator's latched outputs were not saved in this run, so it is not known yet whether the compensated divider, the reference or the comparator lags. The row stays in signoff/pending.
