First no-load packet before the first settled hold
==================================================

The quiescent bench at ff_hot and 70 C, and `make noload-check` in the high range at ff_hot, stopped with "whole packet intervals after the output settled ... the run is too short". Both start their no-load run a little above the trip level and stop it, with an event-cell counter on PHASE_A, at the packet that completes the intervals that the figure needs.

With the fast transistors hot, the output droops 0.9 mV a microsecond with no load in the high range, and faster in the low range. From 0.4 mV above the trip level it reached the trip level within the enable sequence, so the first settled decision already pumped. The measurement takes intervals only from the first packet after a settled hold, so it dropped that packet and was one short.

The full-length runs of bench::noload_full now start 1.0 mV above the trip level, and the quiescent bench keeps 0.4 mV. In both, where the first packet still comes before the first settled hold, the run is made again to one packet more. At tt, where the quiescent row is read, the first run serves.
