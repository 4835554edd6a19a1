No-load figures taken under a bench pull
========================================

The quiescent row is stated with no load in the low range at 1.2 V and
27 C. Its bench ran 5 us of the low range with a 20 uA pull on VOUT, the
whole low-range load, and built the no-load current from the run's holding
and pumping decisions: each supply's idle current plus the packet rate with
no load times its charge a packet. No run ever held the row's own
condition. Only VOUT had an initial condition, so the operating point put
both flying nodes of each segment at one level, where both switches of each
side conduct. Segment B never flips in the low range, so it stayed there for
the whole run. Nothing gave the no-load current at any corner but tt.

The pull was there to save CPU. With no load a low-range packet interval
lasts 5 us to 8 us at tt, and the trip level was not known before the run,
so a run started at 1.80 V would first have to drift to it.

Fix
---

The quiescent bench (benches/quiescent.tcl) is now a command bench that
simulates the row's condition. It takes the divider's ratio from an
operating point, runs 3 us under the 20 uA pull from 3 mV below the level
that the ratio gives, and brackets the trip level from that run's
decisions. The measured run then starts 0.4 mV above the trip level with no
load and no pull, and stops at the fourth phase flip, which an event-cell
counter on PHASE_A detects. The input current (the cell's sense source) and
the currents of the two domains are averaged over the whole packet
intervals from the first packet after the first holding decision, from each
packet's first flip to the last packet's. The bench fails with the count if
fewer than three whole intervals follow the settling.

Both segments start latched in phase 0, each first flying node at VIN and
each second at VOUT, because with both phases at 0 the first plates are low
and the second high. The run checks it at its end. The bench clock inverter
now takes its supply ahead of the cell's sense source, so the input current
is that of the regulator's own pins (about 0.01 uA less).

An integral of PHASE_A's swing on a capacitor was tried first as the
counter. The small steps around every strobe add noise at the microvolt
level, which summed to about 0.28 V a microsecond, so the run stopped after
two flips and the bench failed with one whole interval.

Runs
----

Both runs below are ``signoff sim ... quiescent --corner tt`` at 1.2 V and 27 C, with the pump
extracted and the other blocks from their schematics, on one netlist of the
divider while its redesign was under way (a string of about 0.25 uA).

=====================================  ==========  ===========  ============  ==========  =========
Bench                                  Input       VIN domain   VOUT domain   Core        Intervals
=====================================  ==========  ===========  ============  ==========  =========
Before, 20 uA pull, computed           5.473 uA    4.011 uA     1.181 uA      1.447 uA    none
After, no load, averaged               4.659 uA    3.445 uA     1.186 uA      1.214 uA    3
=====================================  ==========  ===========  ============  ==========  =========

The bench before computed 158 packets a millisecond with no load, an
interval of 6.3 us, from 9.5 pC a packet and the output's drain. With no
load the three intervals lasted 7.80 us, 7.90 us and 7.90 us, so the
computed packet rate was a quarter too high, and every current that a
packet draws read high with it. The input current read 0.81 uA high.

The input current over each interval was 4.693 uA, 4.626 uA and
4.658 uA. The trip level under
the pull was 1.80662 V, and with no load the first packet fired at
1.80637 V. Segment B ended at 1.2001 V and 1.8068 V with VOUT at 1.8067 V,
its plates at 0 V and 1.200 V, so it held latched. The bench's ngspice runs
took 861 s on a loaded machine (the pull run 117 s, the no-load run 745 s),
against 106 s for the 5 us run before. The bench before
was run again from its deck on the same netlists for the first row.
