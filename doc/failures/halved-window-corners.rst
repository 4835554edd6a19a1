Halved runs stopping at a rounded window corner
===============================================

The regulation bench on the pump's schematic, at tt and 1.1 V with the step control halved, stopped in its low-range full-load case with "Timestep too small" at 501 ns. Run again with this release's benches, the same halved bench stopped in its high-range no-load case at 501.275 ns on plate B1, and a copy of the low-range deck with a looser current tolerance stopped at 701.275 ns. Every stop lay 1.275 ns after a CLK source edge, on a corner of the halved step window, whose corners start 25 ps after 0.5 ns and follow every 62.5 ps.

scripts/step_window.tcl wrote each corner time to four digits, so 1.0625 ns became 1.062 ns and 1.1875 ns became 1.188 ns, and the halved windows' corners were unevenly spaced. The windows of the sign-off, 125 ps apart, need no more than four digits and were exact. With every corner written exactly, the same high-range and low-range decks ran to their ends (3.5 us and 7.5 us). How the rounded corners stop ngspice was not traced further. Giving every node 1 Tohm to ground, tried first for a switched n-well of the held segment that has no DC path, did not help: that run stopped in the next case instead.

The script now writes the corner times exactly. The windows of the sign-off, now 250 ps apart (125 ps at the fast process), were exact at four digits too, so only the halved windows changed.
