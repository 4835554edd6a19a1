Output budget of the control logic's flow
=========================================

The first constraints of the OpenROAD flow gave the outputs PHASE_A,
PHASE_B and PRECHARGE 3 ns after TICKD, from a reading of the ``late_flips``
row, and the flow closed with a setup slack of -0.76 ns at the slow
corner. That row counts flips against the fastest flip of a run, not
against TICKD. What the drivers need is that a flip lands inside its TICKD
pulse, which is 4.9 ns wide at ff_hot, 7.7 ns at tt and 13.3 ns at ss_cold
(``signoff sim signoff/mosdub.toml drivers`` at each corner). The outputs
now have 5 ns, with the clock and the 5% derate unchanged, and the flow
closes with 0.687 ns of setup slack at the slow corner and 0.396 ns of hold
slack at the fast one (``signoff sim signoff/mosdub.toml flow``).
