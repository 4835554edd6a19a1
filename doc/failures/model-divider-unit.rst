Model divider after the redesign
================================

The real-number model kept v0.3's divider unit of 7.93 kohm after the divider was redrawn with units of res_high_po_1p41 by 150 um, 34.9 kohm at tt. Its ratio was right, because the new string keeps 76 units below the tap and about 152.5 above it at code 0, but its string drew about 1 uA from the output where the circuit's draws about 0.23 uA. The model therefore lost about 0.3 points of efficiency at 150 uA, and its no-load packet intervals were those of the old string. `make model-records` showed it, with no-load intervals within 1% of v0.3's.

The model now takes the new unit (model/mosdub.sv), and `make model-records` and the CI run were made again with it.
