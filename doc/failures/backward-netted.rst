Backward charge netted at the pins
==================================

The drivers bench drives the extracted pump from the plate drivers and judges the charge that flows the wrong way through a core switch at a plate flip. It took that charge from sense sources on the pump's VIN and VOUT pins. A pin carries every switch on its side at once, so while one switch returned charge another still delivered, and the pin showed only the difference. At ss_cold the bench read 0.53% of the forward charge, while the output switch of segment B's first flying node returned 0.98% of its own forward charge.

The bench now reads each of the eight core switches apart, which are the switch to VIN and the switch to VOUT of both flying nodes of segments A and B. It sums the channel current of a switch's fingers in the extracted netlist, takes its direction from the voltage across the switch, and integrates each direction over the last four flips. The leakage of the held phase comes off as the mean backward current in the quiet 18 ns before each flip, times the 400 ns of the integral. backward_pct is the largest backward charge of any switch over that switch's own forward charge, and the netted figure is still printed as netted_pct.

A first version took the leakage from the hold before the flips. At ff_hot it read the output switches 0.2% below zero, because while pumping a node ends its half period 0.12 V away from its rail, and the off switch then leaks five times less than in the hold.

The figures below come from `signoff sim signoff/mosdub.toml drivers --corner CORNER` and, at the crossings, from `signoff sim sweeps/crossings.toml drivers --corner CORNER`. The pump is extracted and the drivers are their schematic.

===================  ======  ==========  =======================
Corner               Netted  Per switch  Switch
===================  ======  ==========  =======================
tt                   0.19%   0.29%       segment B, node 1, VOUT
ss_cold              0.53%   0.98%       segment B, node 1, VOUT
ff_hot               0.022%  0.026%      segment B, node 2, VIN
ss_cold_1v4          0.023%  0.045%      segment B, node 2, VIN
ff_hot_1v1           0.59%   0.69%       segment B, node 2, VIN
ss_res_low_cap_high  0.44%   0.83%       segment B, node 1, VOUT
ff_res_high_cap_low  0.033%  0.020%      segment B, node 2, VIN
===================  ======  ==========  =======================

Every corner meets the limit of 1%, but ss_cold keeps only 0.02 points of margin. With the step control halved the ss_cold figure is 0.984%. The mirror switch on segment B's second node returns only 0.15% there. At ss_cold plate B1 crosses mid-swing about 0.3 ns before plate B2 at every flip, so the falling plate leads only when B1 falls. Each of those flips returns 0.19 pC through that switch, and each flip the other way returns 0.007 pC through its mirror.
