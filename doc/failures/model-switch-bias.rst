Switch resistances of the model
===============================

The first block runs of the ``model`` bench read each switch at the end of
a transfer, with 50 mV across it, the output switch's gate at VIN and the
recharge switch's gate at VOUT. At tt and 1.2 V that gave 3517 ohm for the
output switch of segment A and 20.6 kohm for its recharge switch, whose
gate then had only 0.65 V above its source. With a time constant of 340 ns
against a 100 ns half period, the model's flying nodes never recharged, the
pump fired on every decision, and the model's output settled at 1.647 V
against 1.8065 V on the transistors (run of 2026-12-25, extracted pump).

A chord at the end of a transfer is the switch at its weakest, while most
of the charge moves near the start, and the gate of each switch sits on the
partner node, which is moving too. Each switch is now read at the middle of
a full-load transfer: half of the 0.4 V node swing across it, and its gate
half a swing from the partner's rail (the recharge switch's gate 0.2 V
above VOUT, the output switch's 0.2 V below VIN). That gives 1476 ohm and
655 ohm at tt, and the model's efficiency then lies 1.69 points above the
transistors' with the same mean output within 0.2 mV (``signoff sim
signoff/mosdub.toml model --corner tt``).
