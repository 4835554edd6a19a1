No-load mean of the high range at 1.4 V
=======================================

`make noload-check` compared the short no-load case of the regulation and function benches (3.5 us under a 20 uA bench pull, mean taken as the trip level plus half a packet's lift) with a full-length run with no load and no pull, in both ranges, at every corner, at 1.1 V and 1.4 V, with trim code 0. Ten of the twelve agreed within 0.5 mV. In the high range at 1.4 V, where a packet lifts the output by 13 mV to 19 mV and the no-load interval lasts about 67 us, the short case read 0.47 mV under the full run at tt and 1.12 mV under it at ss_cold.

Over a 67 us interval the output does not fall as a straight line from the top of the packet to the trip level, so the trip level plus half the lift no longer gives the mean. The 20 uA pull brings the next packet within a few microseconds, where that shape does not show.

The regulation bench now runs a full-length no-load run of the high range at ss_cold and 1.4 V, from 1 mV above the short case's trip level with the code held, and takes that case's mean from it for vout_trimmed. It prints the short case's mean beside it as mean_high_noload_short_v. At tt the difference lies within the limit, and the mismatch samples at 1.4 V keep the short case.
