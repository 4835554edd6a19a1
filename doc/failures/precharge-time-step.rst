Precharge bench stalling at ss
==============================

At ss, 0 C and 1.1 V the precharge bench stalled near 380 ns, with time steps of about 1 fs, when its maximum step was 0.2 ns or 0.25 ns. Each of its three copies ran alone to completion, and with a gate pull-down of 1 um instead of 0.42 um the run stalled as well. The bench now limits the step to 0.5 ns, at which the three copies run together in under a minute. The cause is not found.
