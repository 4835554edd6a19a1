Precharge on a charged output
=============================

The first control logic started the precharge whenever VALID was low at the first TICKD after EN. One undecided strobe at enable therefore turned the 15 ohm precharge switch on from a 1.8 V output back into the cell, and VOUT fell to about 1.1 V within a microsecond. The precharge now starts only after VALID is low on two TICKDs in a row, and still ends at the first VALID. The whole-circuit run at tt still missed until the simulator's error control was tightened (see comparator-in-system.rst).
