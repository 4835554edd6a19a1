Held segments starting where both switches conduct
==================================================

Every whole-regulator deck gave an initial condition to VOUT alone. The operating point then put both flying nodes of each segment at one level, 1.66 V at tt, where both switches of each side conduct. Segment B never flips in the low range, so it stayed there for the whole of every low-range case: in the function bench at tt its nodes sat at 1.66 V to 1.68 V from start to end. In that state 0.66 uA flows from VOUT to VIN at tt and 9.5 uA at ff and 70 C, against 0.03 uA and 2.5 uA in the latched state, so the low-range efficiency and the no-load current were judged on a state that the part never reaches.

After reset both phases are 0, so plate 1 of each segment is low and plate 2 high, and the drivers hold node 1 at VIN and node 2 at the output. The operating point of the trim run at tt shows PHASE_A, PHASE_B and both plates 1 at 0 V and both plates 2 at VIN. bench::write_deck now gives every flying node that latched state whenever the case starts from a charged output, and the quiescent bench does the same. A start from a discharged output has no latched state, and there the precharge sets the nodes.
