Double phase flips at ff_hot
============================

The first whole `signoff run` showed PHASE_A flipping twice within 2 ns on some TICKDs at ff_hot (1.4 V, 70 C). Each pair of flips moves no charge and costs two plate swings, so the pump ran on every decision and the untrimmed mean output fell to 1.65 V to 1.70 V (function_corners 271.9 mV, packets_per_decision 152). tt and ss_cold flip once a TICKD. The cause is not found yet. The first suspect is the TICKD pulse of the drivers, which is 10.4 ns after TICK and made by an XOR of two ladder taps, at the fast corner. The rows stay in signoff/pending.
