No-load case with no settled hold
=================================

A dry run of CI before the closing one failed vout_trimmed_mismatch at tt, 1.4 V, mismatch sample 1. The regulation bench's high-range no-load case stopped with "the decisions need both a pump and a hold to bracket the trip level".

The case started 5 mV above the highest output at which the full-load case pumped, 1.8014 V. The output fell 2.3 mV through the enable sequence, and the first decision after it pumped at 1.7991 V, so the no-load trip level lay more than 2.7 mV above the full-load pump level. A packet at 1.4 V lifts the output by about 23 mV, and the 20 uA pull brings it back in about 5 us, so no second packet came within the 3.5 us case. The measurement drops the decisions before the first hold after the enable sequence, and so it had no pump left to bracket the trip level.

Each no-load case now starts 8 mV above that level, so that its first settled decisions hold and the first packet comes after them, within about 2 us. The check in `make noload-check` starts its short case the same way.
