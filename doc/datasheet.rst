mosdub datasheet
================

mosdub is a regulated 1.8 V charge-pump doubler, a hard IP block on SKY130.
It runs from one zinc-air cell of 1.1 V to 1.4 V and supplies up to 150 uA
to a sensor tag's accelerometer bias and 1.8 V I/O domain, with 4.7 nF off
chip. A cross-coupled NMOS doubler with PMOS output switches charges the
output, and a StrongARM comparator powered from that output stops the pump
whenever the divided output is above the 0.6 V reference. The comparator
decides at every edge of the 5 MHz clock, each decision moves at most one
charge packet, and an undecided comparator reads as pump. A 5-bit trim
sets the output once in production.

Function
--------

The pump has two segments. Segment A has 16 pF a side and segment B 64 pF.
In the high range (RANGE high) both segments switch together, and in the
low range only segment A switches, which halves the quiescent loss at light
load. The NMOS pair of each core slice sits in a deep n-well at VIN, so it
sees no body effect at 1.1 V, and the n-wells of the PMOS output switches
follow the higher of the flying node and VOUT.

At each CLK edge the comparator samples the tap of the trimmed divider
against VREF. The control logic acts on its decision 15 ns later, on TICKD:
it flips both plates of each active segment unless the decision was a valid
ABOVE. The output therefore sits in a small sawtooth just above the trip
level, and a packet comes only when the load has drawn the output below it.
You can read the operation in detail in the README.

The divider is a string of 242 equal units of res_high_po_1p41 and one
adjust resistor, 7.4 Mohm to 8.5 Mohm with the code, which draws about
0.24 uA at typical resistance from VOUT in every mode. Each trim code moves
its tap by one unit, through five switches on every path, so a step's
spread over mismatch is that of one unit.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 62

   * - Pin
     - Direction
     - Level
     - Description
   * - VIN
     - supply
     - 1.1 V to 1.4 V
     - Cell input. Supplies every VIN-domain circuit and the plate drivers
   * - VOUT
     - output
     - 1.8 V
     - Regulated output. Needs 4.7 nF off chip
   * - GND
     - ground
     - 0 V
     - Substrate and return
   * - CLK
     - input
     - VIN
     - 5 MHz, 50% duty
   * - VREF
     - input
     - 0.6 V
     - Reference, high impedance
   * - EN
     - input
     - VIN
     - High to regulate. Low resets the control logic at once, which moves
       at most one packet a segment and leaves both phases at 0
   * - RANGE
     - input
     - VIN
     - High for up to 150 uA (segments A and B), low for up to 20 uA
       (segment A)
   * - TRIM[4:0]
     - input
     - VIN
     - Two's complement trim code. 0 is the untrimmed default, one code
       moves the output by 7.9 mV, and a positive code raises it

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Input VIN
     - 1.1 V to 1.4 V, from a cell of up to 10 ohm with 1 uF at the pin
   * - Temperature
     - 0 C to 70 C
   * - CLK
     - 5 MHz, 50% duty, with edges of 1 ns or slower from a VIN-domain gate
   * - VREF
     - 0.6 V through up to 10 kohm
   * - Output capacitor
     - 4.7 nF with an ESR of about 0.1 ohm
   * - Load
     - 0 to 150 uA with RANGE high, 0 to 20 uA with RANGE low

Characteristics
---------------

Every row of the specification is listed below with its limit and its
figure at each corner. The corners are tt (1.2 V, 27 C), ss_cold (1.1 V,
0 C, slow transistors, high resistance, low capacitance) and ff_hot (1.4 V,
70 C, fast transistors, low resistance, high capacitance), each at its own
supply unless the row names one. Each figure names the run that made it:

- **v0.4, extracted** figures come from the closing clean-clone CI run of
  this release, of commit 94b0fba (``.ci/run``, ``signoff run
  signoff/mosdub.toml``), recorded in doc/records/ci.md, with the pump simulated from its extracted layout,
  capacitance only, and every other block from its schematic.
- **v0.3, extracted** figures come from the clean-clone CI run of commit
  f4029f7, the same way. They are the figures before this release's
  changes: the divider that trims one unit a code, held segments started
  latched, the quiescent bench with no load and no pull, the ripple over at
  least 20 packet intervals and the backward charge by direction.
- **Schematic** figures come from ``make schematic-records`` on
  2026-12-26, with every block from its schematic, the pump included, on
  the design of commit 1bc6e82.
- **Model** figures come from ``make model-records`` on 2026-12-26, the
  real-number model with the parameters of each corner's block runs
  (doc/model.rst), on the design of commit 1bc6e82 with the model's
  divider unit mended (commit 94b0fba).

The v0.4 extracted figures come from the step control that ``make
convergence`` shows converged (doc/convergence.rst). The schematic
records use the same step control, but ``make fine-records``, which
repeats them with the step control halved, was last run on v0.3, so this
release's schematic figures are not shown converged.

A trimmed figure is the worst of the four cases (each range, at full load
and with no load) with the code held. The code is chosen at the corner's
process, 1.2 V and 27 C.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 13 13 13 11

   * - Row
     - Limit
     - Corner
     - v0.4, extracted
     - v0.3, extracted
     - Schematic
     - Model
   * - function_typical, untrimmed mean error at typical, both ranges, no load and full load
     - at most 40 mV
     - tt
     - 11.45 mV
     - 13.46 mV
     - not run
     - not run
   * - function_corners, untrimmed mean error
     - at most 120 mV
     - tt
     - 11.45 mV
     - 13.46 mV
     - not run
     - not run
   * -
     -
     - ss_cold
     - 9.097 mV
     - 11.38 mV
     - not run
     - not run
   * -
     -
     - ff_hot
     - 16.18 mV
     - 17.25 mV
     - not run
     - not run
   * - vout_trimmed, trimmed mean error at 1.1 V and 1.4 V
     - at most 40 mV
     - tt
     - 1.750, 6.584 mV
     - 4.57, 7.51 mV
     - 1.741, 6.449 mV
     - 1.85, 7.12 mV
   * -
     -
     - ss_cold
     - 2.008, 6.107 mV
     - 3.47, 5.04 mV
     - 1.827, 5.806 mV
     - 1.47, 6.19 mV
   * -
     -
     - ff_hot
     - 2.637, 8.355 mV
     - 5.18, 9.39 mV
     - 2.546, 8.411 mV
     - 2.53, 8.38 mV
   * - vout_trimmed_mismatch, worst of eight samples, each trimmed, at 1.1 V and 1.4 V
     - at most 40 mV
     - tt
     - 5.457, 9.551 mV
     - 8.81, 11.69 mV
     - not run
     - not run
   * - ripple, 150 uA, 1.4 V
     - at most 30 mV
     - tt
     - 11.22 mV
     - 11.48 mV
     - 13.25 mV
     - 17.40 mV
   * -
     -
     - ss_cold
     - 11.56 mV
     - 11.01 mV
     - 11.40 mV
     - 15.90 mV
   * -
     -
     - ff_hot
     - 15.86 mV
     - 15.64 mV
     - 15.25 mV
     - 18.07 mV
   * - efficiency_high, 150 uA, high range, 1.2 V
     - at least 50%
     - tt
     - 72.06%
     - 71.82%
     - 73.35%
     - 73.79%
   * -
     -
     - ss_cold
     - 71.87%
     - 71.50%
     - 73.35%
     - 73.64%
   * -
     -
     - ff_hot
     - 71.57%
     - 71.08%
     - 72.64%
     - 73.93%
   * - efficiency_low, 20 uA, low range, 1.2 V
     - at least 45%
     - tt
     - 65.79%
     - 62.82%
     - 66.72%
     - 73.01%
   * -
     -
     - ss_cold
     - 66.03%
     - 64.06%
     - 67.13%
     - 72.87%
   * -
     -
     - ff_hot
     - 60.86%
     - 52.42%
     - 61.78%
     - 73.14%
   * - efficiency_stretch, 150 uA, high range, 1.2 V (stretch)
     - at least 62%
     - tt
     - 72.06%
     - 71.82%
     - 73.35%
     - 73.79%
   * - quiescent, no-load input current, low range, 1.2 V
     - at most 10 uA
     - tt
     - 4.679 uA, no load
     - 6.91 uA, under a 20 uA pull
     - not run
     - not in the model
   * - startup, enable to 1.75 V from 0 V, no load, high range, 1.1 V
     - at most 30 us
     - tt
     - 8.938 us
     - 8.94 us
     - 9.035 us
     - 6.23 us
   * -
     -
     - ss_cold
     - 13.94 us
     - 13.95 us
     - 14.03 us
     - 6.85 us
   * -
     -
     - ff_hot
     - 7.534 us
     - 7.54 us
     - 7.639 us
     - 6.23 us
   * - trim_step, largest step between adjacent codes
     - at most 8 mV
     - tt
     - 7.90 mV
     - 7.92 mV
     - same deck
     - not run
   * -
     -
     - ss_cold
     - 7.90 mV
     - 7.93 mV
     - same deck
     - not run
   * -
     -
     - ff_hot
     - 7.90 mV
     - 7.90 mV
     - same deck
     - not run
   * - trim_span, smaller span below and above 1.800 V
     - at least 120 mV
     - tt
     - 122.3 mV
     - 122.4 mV
     - same deck
     - not run
   * -
     -
     - ss_cold
     - 122.2 mV
     - 122.4 mV
     - same deck
     - not run
   * -
     -
     - ff_hot
     - 122.1 mV
     - 121.9 mV
     - same deck
     - not run
   * - trim_step_mismatch, largest step over eight mismatch samples
     - at most 8 mV
     - tt
     - 7.92 mV
     - not a row
     - same deck
     - not run
   * - trim_span_mismatch, smaller span over eight mismatch samples
     - at least 120 mV
     - tt
     - 121.8 mV
     - not a row
     - same deck
     - not run
   * - model_agreement, model against transistors, efficiency at 150 uA, 1.2 V
     - at most 3 points
     - tt
     - 1.72 points
     - 1.70 points
     - not run
     - against the extracted pump
   * - logic_bench, errors of the logic bench around the model
     - 0
     - Icarus, no corner
     -
     -
     -
     - 0
   * - logic_reset, unknown outputs after reset in Icarus, RTL and netlist
     - 0
     - Icarus, no corner
     -
     -
     -
     - 0
   * - flow_violations, after the stock OpenROAD flow
     - 0
     - slow and fast
     - 0
     - 0
     -
     -
   * - flow_setup_slack, 5% derate
     - at least 0 ns
     - slow and fast
     - 0.687 ns
     - 0.687 ns
     -
     -
   * - flow_hold_slack, 5% derate
     - at least 0 ns
     - slow and fast
     - 0.396 ns
     - 0.396 ns
     -
     -

The logic rows come from the logic bench in Icarus, which has no process
corner, and the flow rows from the flow's own slow (ss_n40C_1v28) and fast
(ff_n40C_1v56) Liberty corners, both from the CI runs. The logic figures
sit in the model column, because the model closes the loop of the logic
bench, and the flow figures in the extracted columns, because they come
from the routed layout. The schematic runs cover the regulation and
startup benches only, and the model gives no quiescent current, because it
leaves out the idle currents. The model's low-range efficiency reads 7
points high at tt and ss_cold and 12 points at ff_hot for that reason, and
its start-up is fast because its output switches have no threshold
(doc/model.rst).

The untrimmed error at the trim condition was 8.218 mV, 7.544 mV and
9.019 mV in v0.4 at tt, ss_cold and ff_hot, each trimmed with code -1,
against 6.49 mV, 5.76 mV and 7.00 mV in v0.3. Over the eight mismatch
samples it ran from 0.49 mV to 41.3 mV, with codes -2 to +5
(doc/records/ci.md).

The v0.3 figures differ from v0.4 mainly through the divider, which trims
one unit a code and draws about 0.24 uA at typical resistance where v0.3's
drew 1 uA, and through the held segment, which now starts latched as in a
real part. The v0.3 quiescent figure came from a run under a 20 uA pull
and the v0.3 ripple from five or more packet intervals, so neither is taken
under its row's condition.

The stretch row ``efficiency_stretch`` (at least 62% at typical, 1.2 V and
150 uA) is met with the figure of efficiency_high at tt. The project's own
rows on the core's stress, the start-up stress, the packets per decision,
late phase flips, the re-enable minimum, the backward charge, the
comparator at a starved supply and the model's headroom are listed in the
README.

No-load input current
~~~~~~~~~~~~~~~~~~~~~

The quiescent bench gives the input current with no load and no pull, in
the low range at 1.2 V, averaged over three whole packet intervals after
the output settles, with the held segment latched. ``make noload-current``
ran it at every corner and at 0 C, 27 C and 70 C on 2026-12-26, on the
design of commit 6830977, with the pump extracted and the other blocks
from their schematics. The quiescent row (at most 10 uA) is judged at tt
and 27 C only, and that cell is the CI run's figure too.

=========  ==========  ==========  ==========
Corner     0 C         27 C        70 C
=========  ==========  ==========  ==========
tt         4.564 uA    4.679 uA    5.194 uA
ss_cold    4.386 uA    4.455 uA    4.582 uA
ff_hot     4.913 uA    5.457 uA    8.522 uA
=========  ==========  ==========  ==========

Of the 4.679 uA at tt and 27 C, the VIN-domain blocks (drivers, control
logic, and the VIN side of the divider, comparator and precharge) draw
3.455 uA and the pump core 1.225 uA, which feeds the 1.186 uA that the
VOUT side draws. At ff_hot and 70 C the VIN domain draws 7.209 uA. The
review of v0.3 reported 17.1 uA at ff_hot for v0.3, whose held segment sat
at its symmetric point.

Noise
~~~~~

ngspice has no periodic noise analysis, and the comparator is a clocked
latch, so the noise of the trip level is an estimate. ``make noise`` runs
``benches/noise.sp`` at each corner: a .noise analysis of the divider and
the reference's 10 kohm source impedance with the comparator idle as their
load, integrated to 1 GHz, because each strobe samples the whole band.
Run on 2026-12-26 on the design of commit 1bc6e82, it gives 62 uV rms
across the comparator's inputs at every corner, or 186 uV rms (tt),
189 uV rms (ss_cold) and 187 uV rms (ff_hot) referred to the output, on
the schematic. v0.3's divider gave 78 uV rms and 231 uV rms to 234 uV
rms. The StrongARM's own noise during regeneration is not in the
estimate. Against the trim step of 7.9 mV and a ripple of about
10 mV, this noise only dithers the moment at which a packet fires.

Curves
------

The curves are made by ``make plots`` (``scripts/plots.tcl``) from the
records of ``make curves`` and ``make model-records``, both made again on
2026-12-26 on the circuits of this release. doc/curves.rst gives the
numbers behind them and names the runs.

Efficiency against load, trimmed, at each corner's own supply (schematic
with the extracted pump). The efficiency falls at light load, where the
idle currents of the comparator, divider, drivers and logic weigh more.
Use the low range below 20 uA.

.. image:: efficiency.png

Mean output against load and against input (schematic with the extracted
pump). Over the whole load and input range the mean stays within 7.3 mV of
1.800 V at every corner.

.. image:: output.png

Output threshold of every trim code, from the DC thresholds of the trim
deck at each corner (schematic). The three corners differ by at most
0.17 mV at any code.

.. image:: trim.png

Start-up from 0 V at 1.1 V with no load in the high range (schematic with
the extracted pump). PRECHARGE is high for two TICKDs, and the pump then
runs on every decision until the output reaches its trip level.

.. image:: startup.png

Output spectrum at tt, 1.2 V and 150 uA in the high range, over 1.31 ms of
the real-number model. The tones come from the packet pattern, which the
load sets, and not from the clock alone. The largest lay at 3.05 MHz
(2.5 mV) at tt and at 1.63 MHz (5.5 mV) at ff_hot and 1.4 V. A line at
10 MHz (0.5 mV) comes from the TICKD rate (doc/model.rst).

.. image:: spectrum.png

Trim procedure
--------------

Trim each part once, at 1.2 V, 27 C, 150 uA and RANGE high:

1. Set TRIM to 0, enable the regulator and let the output settle.
2. Measure the mean output over a whole number of microseconds.
3. Map that one measurement to a code with ``tclsh tools/trim.tcl VOLTS``,
   which prints the code. It computes round((1.800 V - output) / 7.895 mV)
   and clamps it to -16 to 15, with a warning beyond the span. It fails,
   with a message and a non-zero exit, where the clamped code would leave
   the output more than 40 mV from 1.800 V, so a part whose pump never ran
   is not programmed as trimmed. It also refuses an input that is not one
   plain number between 1.1 V and 2.8 V.
4. Program that code and hold it over supply, temperature, load and range.

The trim span is at least 120 mV each side at every corner and the step
at most 8 mV (the rows trim_span and trim_step). The regulation bench trims
each corner and each mismatch sample with this script. Over the eight
mismatch samples of the CI run of commit 94b0fba the untrimmed errors were
0.49 mV to 41.3 mV and the codes -2 to +5, and every step between codes
lay between 7.85 mV and 7.92 mV. The model of this release trimmed a part
for every code and held each within 10.42 mV over supply, range and load
(doc/model.rst).

Start-up sequence
-----------------

After EN rises, the control logic's synchroniser takes one TICKD, and it
raises PRECHARGE on the second. mosdub_precharge then connects VIN to VOUT
through a 4000 um switch, but only while its detector sees VOUT below VIN,
and raises CHARGED once VOUT is within a few tens of millivolts of VIN. The
precharge ends on the first TICKD that reads CHARGED, or after two TICKDs,
and the pump then runs on every decision until the comparator gives a
valid ABOVE. Below about 1.3 V on VOUT the comparator cannot resolve, so
the pump simply runs. With the output still charged, the detector keeps
the switch off, so a re-enable costs the output nothing.

The start-up figures hold from a discharged output. If EN rises while VOUT
floats partway up, as it can after a long time disabled with no load, the
divider's tap starts below its share of VOUT, so the output overshoots the
regulation window and comes back into it only as the load drains it.

From a discharged output with no load in the high range at 1.1 V, the
output reaches 1.75 V in 8.938 us at tt, 13.94 us at ss_cold and 7.534 us
at ff_hot after EN (startup row, extracted, CI run of commit 94b0fba). The
largest voltage across a core device through the start-up and a re-enable
at 1.4 V is 1.546 V at ff_hot, against the kit's 1.95 V. The precharge switch draws its charge from the cell's
pin capacitor in a peak of up to 199 mA at ff_hot and 1.4 V (74 mA at tt,
17 mA at ss_cold), from ``signoff sim signoff/mosdub.toml precharge`` on
the schematic. Nothing in the block limits that peak, so keep VIN's
decoupling close to the block.

Layout
------

The pump (mosdub_pump) is drawn by ``layout/mosdub_pump.tcl`` with the
kit's device generators in 215.7 um by 542.2 um. The five core slices stand
in the middle, segment A between the segment B slices, and the ten
capacitor units stand in two columns of five, common-centroid for segment B
and symmetric for segment A. It is clean in DRC (KLayout and Magic) and
matches its schematic in LVS (``signoff run signoff/mosdub_pump.toml``).

.. image:: mosdub_pump.png
   :width: 320

The control logic goes through the kit's stock OpenROAD flow on
sky130_fd_sc_hd in a die of 49.7 um by 49.0 um (``make flow``). It routes
with no violation and closes with 0.687 ns of setup slack at the slow
corner (ss_n40C_1v28) and 0.396 ns of hold slack at the fast one
(ff_n40C_1v56), with a 5% derate. The kit has no Liberty below 1.28 V, so
the transistor benches cover the logic at 1.1 V. The drivers, divider,
comparator and precharge switch are not drawn yet, so their figures come
from their schematics with estimated wire loads.

.. image:: mosdub_ctrl_layout.png
   :width: 240

Simulating the IP
-----------------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - View
     - Use
   * - ``xschem/mosdub.sym``
     - Symbol for your xschem schematic, with the twelve pins above. Put
       ``xschem/`` on XSCHEM_USER_LIBRARY_PATH. Its netlist line names the
       subcircuit ``mosdub`` with the pins in the order of the port table.
   * - ``build/mosdub_ip.spice``
     - The whole IP as one SPICE netlist, written by ``make``: the leaf
       schematics, the control logic as sky130_fd_sc_hd cells, the pump
       extracted from its layout, and the top level. Include the kit's
       model library at your corner and the cells' SPICE file beside it, as
       its first lines say.
   * - ``model/mosdub.sv``
     - Real-number model for logic simulation of a chip, with the control
       logic as RTL (``rtl/mosdub_ctrl.sv``). VIN, VREF and VOUT are reals,
       and LOAD gives the current that your chip draws. Its parameters
       default to the block runs at tt.

To simulate the IP on transistors, feed VIN from a source with about 10 ohm
and 1 uF at the pin, CLK from a kit gate on VIN, and VREF through up to
10 kohm, and load VOUT with 4.7 nF. A StrongARM regenerates in tens of
picoseconds and Gear integration with longer steps damps it, so hold the
time step short from 0.5 ns to 5 ns after every CLK edge, as the benches
do with ``build/step_window.spice`` (source corners 250 ps apart, 125 ps
for fast transistors), and use trtol 1. A decision otherwise can go the
wrong way near the threshold.
