CHARGED pulse at the start of a precharge
=========================================

The detector's output node is held in the state that keeps the switch off while PRECHARGE is low. With the output discharged, CHARGED therefore rose with PRECHARGE and fell again about 0.2 ns later, once the detector had seen VOUT low, and the bench read that pulse as the end of the precharge. The NOR that drives CHARGED now takes armed_b, an inverted PRECHARGE that falls through a weak NMOS and a gate capacitor, in place of the fast complement.
