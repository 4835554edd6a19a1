Bursts of packets after the threshold at ff_hot
===============================================

In the whole `signoff run` the function bench at ff_hot, low range, 20 uA, fired packets in runs of four. At 4.41 us the output had fallen to the threshold at 1.805 V and the first packet lifted it by 2.2 mV. The comparator still called for a packet at the next three decisions, so the output rose to 1.814 V before the pump stopped, and the same happened every 2.5 us to 3 us. The high range at 150 uA gave runs of two. packets_per_decision is therefore 5 at ff_hot against a limit of 1.

A 5 us run of the same case with the tap, VREF and the comparator outputs saved shows that the tap does not lag. It follows the output within 20 ns of each packet, at one third of its step. The comparator itself holds its last decision. It turned to pump with the tap 0.4 mV above VREF, and it stayed at pump with the tap 1.2 mV, 2.0 mV and 2.7 mV above VREF. It returned to stop only at 3.5 mV. VREF dips by 0.27 mV at each strobe and has settled again before the next. The comparator therefore has about 3 mV of hysteresis at its input at ff_hot, about 9 mV at the output. Its cause inside the StrongARM or its output latches is not found yet, and the row stays in signoff/pending.
