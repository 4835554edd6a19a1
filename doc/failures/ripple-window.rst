Ripple over five packet intervals
=================================

The ripple row read the high-range full-load case of the regulation bench, 4 us from 1.80 V, whose window of whole packet intervals after the first skipped decision held five intervals at ff_hot and 1.4 V. The peak-to-peak over five intervals reads low whenever the packets do not all land at the same phase of the droop.

At 1.4 V the regulation bench now runs that case for 14 us and fails if its window holds fewer than 20 packet intervals. It prints the count as ripple_intervals beside ripple_mv. At tt it holds 25 intervals.
