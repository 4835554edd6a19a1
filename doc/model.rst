Real-number model
=================

``model/mosdub.sv`` is a real-number SystemVerilog model of the regulator.
Its module ``mosdub`` has the ports of the IP, with VIN, VREF and VOUT as
reals and the load current as one more real input (LOAD, in amperes), and
it holds the control logic as its RTL. You can use it for logic simulation
of a chip, and the project uses it for the records that are too long for
transistor runs.

How it works
------------

The state is the voltage on the output capacitor and on each of the four
flying nodes. It advances at every event (each CLK edge, each TICKD and each
phase flip) in sub-steps of 2 ns, and within a sub-step each node follows an
exact exponential. A node whose plate is high relaxes towards VOUT through
its output switch while it is above VOUT, and a node whose plate is low
relaxes towards VIN through its recharge switch while it is below VIN. A
plate that rises lifts its node by VIN times the flying capacitance over
the node's whole capacitance, and the driver pays VIN for the charge that
the top-plate and bottom-plate parasitics take. The output capacitor gives
the load its current and the divider its 1 uA, and takes every packet.

The comparator samples the output at each CLK edge. It decides ABOVE when
the tap, the output times the divider ratio of the trim code, is above VREF
plus its offset, and it resolves only with the output at 1.3 V or more.
VALID clears with the strobe and sets 2 ns later. TICKD follows 14.5 ns
after the edge, as in the drivers, and the control logic acts on it.

Parameters
----------

The parameters come from block runs at the corner that is judged, made by
the ``model`` bench of ``signoff/mosdub.toml`` through the same models and
netlists as every other bench. Nothing is fitted.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Parameter
     - Block run
   * - PMOS_A_OHM, PMOS_B_OHM
     - DC run of the output switches of each segment, copied from the
       extracted pump. The node sits 0.2 V above VOUT and the gate 0.2 V
       below VIN, the middle of a full-load transfer of about 0.4 V.
   * - NMOS_A_OHM, NMOS_B_OHM
     - DC run of the recharge switches, with the node 0.2 V below VIN and
       the gate 0.2 V above VOUT.
   * - FLY_A_F, FLY_B_F
     - AC run at 1 MHz of every element of the extracted pump on a flying
       node, with the node driven and every other net held. The current into
       the plate gives the flying capacitance.
   * - TOP_RATIO
     - The rest of the node's capacitance over the flying capacitance.
   * - BOTTOM_RATIO
     - The same run from the plate. Its capacitance less the flying
       capacitance, over the flying capacitance.
   * - OFFSET_V
     - The ``comparator`` bench, run as it stands. The offset is the middle
       of its rising and falling trip levels.

The design values in the model are the 4.7 nF output capacitor, the
divider's 76 units below the tap and 152.5 above it at code 0, its unit of
34.9 kohm, the 1.3 V below which the comparator cannot resolve, and the
timing of TICK and TICKD. The model leaves out the quiescent currents of
the comparator, the drivers and the logic, the backward charge at a plate
flip, the threshold of the output switches at start-up and the ESR of the
output capacitor.

Two simplifications of the block runs are known and left in, because
their effect on the model is small (doc/design_review.rst, V6 and V7). The
switches are read at a fixed half swing of 0.2 V, while at 1.4 V a
delivering node swings nearly 1 V, so the recharge switch at ff_hot reads
high. With 700 ohm in place of 1880 ohm the model's efficiency moved by
less than 0.001 points. The capacitance run holds the partner node, which
in operation moves against the node, so their coupling counts once and
not twice. Counting it twice moved the efficiency at tt by 0.15 points.

Agreement with the transistors
------------------------------

The ``model`` bench runs the model and the transistors on the same case,
150 uA in the high range with code 0 from 1.80 V, and prints the difference
in efficiency as ``model.agreement_pp``. The row ``model_agreement`` holds
it to 3 points at typical and 1.2 V. The table comes from ``make
model-records`` on 2026-12-26, on the design of commit 1bc6e82 with the
model's divider unit mended (doc/failures/model-divider-unit.rst), which
ran the bench at each corner's own supply with the pump extracted and the
other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - PMOS A, B
     - NMOS A, B
     - Flying A, B
     - Top, bottom ratio
     - Offset
     - Model
     - Transistors
     - Model current into 1.84 V at 1.1 V
   * - tt, 1.2 V
     - 1476, 369 ohm
     - 655, 164 ohm
     - 16.76, 67.03 pF
     - 1.08%, 0.98%
     - 0.79 mV
     - 74.09%
     - 72.37%
     - 293.6 uA
   * - ss_cold, 1.1 V
     - 1437, 359 ohm
     - 523, 131 ohm
     - 14.96, 59.84 pF
     - 1.20%, 1.10%
     - 0.78 mV
     - 79.87%
     - 77.63%
     - 261.1 uA
   * - ff_hot, 1.4 V
     - 1924, 481 ohm
     - 1880, 470 ohm
     - 18.64, 74.58 pF
     - 0.96%, 0.88%
     - 0.89 mV
     - 64.13%
     - 61.98%
     - 327.3 uA

The model reads 1.7 to 2.2 points high. The difference is about the
quiescent current that the model leaves out. The model's current into
1.84 V at 1.1 V reads 11% to 13% above the extracted pump's own row
(pump_current), because the model has no threshold in its output switches.
The project's own row ``model_headroom`` holds that current to at least
180 uA, the budget of the plan, so that a pump drawn with too little
capacitance fails (the planted fault ``pump_capacitor_slip``).

Records
-------

``make model-records`` runs ``scripts/model_records.tcl``. It runs the
``model`` bench at the three corners, reads the parameters that each run
wrote, and runs the model for the records below. Every figure in this
section comes from the model, from that run on 2026-12-26
(build/model/records/).

No-load packet interval
~~~~~~~~~~~~~~~~~~~~~~~

With no load a packet comes only when the divider has drawn the output
down to the trip level, so the interval is too long for a transistor case.
The model ran 1,600 us of each case at code 0 and the corner's own supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Packet interval
     - Mean output
     - Lift of one packet
   * - tt, 1.2 V
     - high
     - 216.6 us
     - 1.81144 V
     - 10.3 mV
   * - tt, 1.2 V
     - low
     - 43.4 us
     - 1.80735 V
     - 2.1 mV
   * - ss_cold, 1.1 V
     - high
     - 127.0 us
     - 1.80931 V
     - 6.0 mV
   * - ss_cold, 1.1 V
     - low
     - 25.4 us
     - 1.80691 V
     - 1.2 mV
   * - ff_hot, 1.4 V
     - high
     - 405.0 us
     - 1.81621 V
     - 19.2 mV
   * - ff_hot, 1.4 V
     - low
     - 81.4 us
     - 1.80856 V
     - 3.9 mV

The model leaves out the comparator's current from VOUT, so these
intervals are upper bounds. The high-range mean at tt, 11.4 mV above
1.800 V, lies within 0.01 mV of the short no-load case of the function
bench at tt (1.81145 V, CI run of commit 94b0fba). With the divider of this
release the intervals are about 4.4 times those of v0.3.

Output spectrum
~~~~~~~~~~~~~~~

The model sampled the output every 20 ns for 1.31 ms at 150 uA in the
high range, and ``tools/spectrum.tcl`` took its spectrum with a Hann
window. The tones are those of the packet pattern, which is not periodic
in the clock, plus a line at 10 MHz from the TICKD rate.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest tones (frequency, amplitude)
   * - tt, 1.2 V
     - 3.047 MHz 2.52 mV, 3.906 MHz 1.00 mV, 858 kHz 0.98 mV,
       6.953 MHz 0.78 mV, 2.189 MHz 0.64 mV, 10.000 MHz 0.50 mV
   * - ff_hot, 1.4 V
     - 1.627 MHz 5.48 mV, 3.255 MHz 2.02 mV, 1.864 MHz 0.97 mV,
       237 kHz 0.97 mV, 4.882 MHz 0.85 mV, 3.491 MHz 0.85 mV

doc/spectrum.png plots the spectrum at tt.

Trimmed error of every code
~~~~~~~~~~~~~~~~~~~~~~~~~~~

For each code, the model's comparator offset was moved so that the
untrimmed output called for that code. The part was trimmed by
``tools/trim.tcl`` from one untrimmed run at 1.2 V and 150 uA, and then run
with its code at 1.1 V and 1.4 V in both ranges, at full load and with no
load. The switch resistances are those of the block runs at 1.2 V.

.. list-table::
   :header-rows: 1

   * - Code
     - Untrimmed output
     - Worst trimmed error
     - Worst case
   * - -16
     - 1.9253 V
     - -10.42 mV
     - 1.1 V, low range, full load
   * - -15
     - 1.9174 V
     - -9.39 mV
     - 1.1 V, low range, full load
   * - -14
     - 1.9096 V
     - -8.40 mV
     - 1.1 V, low range, full load
   * - -13
     - 1.9021 V
     - -7.50 mV
     - 1.1 V, low range, full load
   * - -12
     - 1.8940 V
     - -6.66 mV
     - 1.1 V, low range, full load
   * - -11
     - 1.8862 V
     - -5.89 mV
     - 1.1 V, low range, full load
   * - -10
     - 1.8783 V
     - -5.21 mV
     - 1.1 V, low range, full load
   * - -9
     - 1.8704 V
     - -4.58 mV
     - 1.1 V, low range, full load
   * - -8
     - 1.8624 V
     - +4.41 mV
     - 1.4 V, high range, no load
   * - -7
     - 1.8550 V
     - +4.89 mV
     - 1.4 V, high range, no load
   * - -6
     - 1.8471 V
     - +5.31 mV
     - 1.4 V, high range, no load
   * - -5
     - 1.8392 V
     - +5.66 mV
     - 1.4 V, high range, no load
   * - -4
     - 1.8314 V
     - +5.94 mV
     - 1.4 V, high range, no load
   * - -3
     - 1.8235 V
     - +6.15 mV
     - 1.4 V, high range, no load
   * - -2
     - 1.8157 V
     - +6.30 mV
     - 1.4 V, high range, no load
   * - -1
     - 1.8079 V
     - +6.37 mV
     - 1.4 V, high range, no load
   * - 0
     - 1.7997 V
     - +6.38 mV
     - 1.4 V, high range, no load
   * - 1
     - 1.7923 V
     - +6.32 mV
     - 1.4 V, high range, no load
   * - 2
     - 1.7845 V
     - +6.19 mV
     - 1.4 V, high range, no load
   * - 3
     - 1.7766 V
     - +5.99 mV
     - 1.4 V, high range, no load
   * - 4
     - 1.7689 V
     - +5.72 mV
     - 1.4 V, high range, no load
   * - 5
     - 1.7609 V
     - +5.39 mV
     - 1.4 V, high range, no load
   * - 6
     - 1.7531 V
     - +4.99 mV
     - 1.4 V, high range, no load
   * - 7
     - 1.7453 V
     - +4.51 mV
     - 1.4 V, high range, no load
   * - 8
     - 1.7375 V
     - -4.45 mV
     - 1.1 V, low range, full load
   * - 9
     - 1.7296 V
     - -5.06 mV
     - 1.1 V, low range, full load
   * - 10
     - 1.7218 V
     - -5.75 mV
     - 1.1 V, low range, full load
   * - 11
     - 1.7140 V
     - -6.49 mV
     - 1.1 V, low range, full load
   * - 12
     - 1.7062 V
     - -7.32 mV
     - 1.1 V, low range, full load
   * - 13
     - 1.6984 V
     - -8.21 mV
     - 1.1 V, low range, full load
   * - 14
     - 1.6903 V
     - -9.19 mV
     - 1.1 V, low range, full load
   * - 15
     - 1.6825 V
     - -10.19 mV
     - 1.1 V, low range, full load

Every part was trimmed to the code that it called for, and the largest
trimmed error over all 32 codes is 10.42 mV, against the
specification's 40 mV. The error grows towards both ends of the span,
because a part that needs an end code has a comparator offset of up to
42 mV, which the divider scales with the code. That is far beyond the
offsets that the eight mismatch samples drew.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

Each corner was trimmed as the regulation bench trims it, from one
untrimmed run at 1.2 V and 150 uA, and then run as its rows ask. The
start-up ran from 0 V at 1.1 V with no load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trimmed error at 1.1 V, 1.4 V
     - Ripple at 1.4 V, 150 uA
     - Efficiency at 1.2 V, 150 uA high, 20 uA low
     - Start-up to 1.75 V
   * - tt
     - -1
     - 1.85, 7.12 mV
     - 17.40 mV
     - 73.79%, 73.01%
     - 6.23 us
   * - ss_cold
     - -1
     - 1.47, 6.19 mV
     - 15.90 mV
     - 73.64%, 72.87%
     - 6.85 us
   * - ff_hot
     - -1
     - 2.53, 8.38 mV
     - 18.07 mV
     - 73.93%, 73.14%
     - 6.23 us

The model's trim codes equal the transistors' in the CI run, and its
trimmed errors lie within 0.6 mV of theirs at every corner and supply
(1.750, 6.584 mV at tt, 2.008, 6.107 mV at ss_cold and 2.637, 8.355 mV at
ff_hot in the CI run of commit 94b0fba). Its low-range efficiency reads 7
to 12 points above the transistors', because the quiescent currents that
it leaves out weigh far more against 20 uA than against 150 uA, and its
start-up is 17% to 51% faster, because its output switches have no
threshold. The model's ripple is the highest output less the lowest over
20 us, a longer window than the transistor cases take, and it reads 2.2 mV
to 6.2 mV above theirs.