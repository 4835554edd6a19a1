Plate skew read across edges
============================

At the crossings ss_cold_1v4 and ff_res_high_cap_low the drivers bench
printed a plate skew of 200 ns and 99.9 ns. Each A plate crosses half of
VIN three times within 0.3 ns of its edge at ff and 1.4 V, and plate A2
bounced once on its first flip at ss_cold_1v4. The bench counted crossings
from the start of the deck, so the extra ones paired edges 100 ns apart.

The bench now takes the first crossing of each plate after each flip. The
skew at those crossings read 0.13 ns and 0.04 ns, and the backward charge,
which the bench measures by integration, did not change.
