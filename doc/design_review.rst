Design review
=============

The plan of mosdub was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through the plan by hand and reported
only faults that they could show. The first release was then measured in
whole-regulator runs, and the revised plan had a review of its own. Each
finding is listed here with the test or run that covers it. Where a part is
not built yet, its test is on the list of unmet figures in
``signoff/pending``. Figures name the run that made them and say whether the
pump was simulated from its schematic or extracted from its layout.

Review of the first plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Dead time between the two plates of a segment turns a PMOS switch on
       backwards (tt, 1.2 V, 150 uA), costing about ten points of efficiency.
     - Efficiency margin
     - The two plates switch with complementary edges that cross at
       mid-swing. Break-before-make stays inside each output stage.
     - ``drivers`` bench, now loaded by the pump, prints the charge that
       flows the wrong way through a core switch at a flip as a share of the
       forward charge (own row ``backward_charge``, at most 1%). The plate
       skew is still printed. ``efficiency_high`` and ``efficiency_low`` in
       the ``regulation`` bench. The real-number model has no term for this
       loss, so a residue would show in ``model_agreement`` (the ``model``
       bench, at most 3 points).
   * - 2
     - Tap lag lets one decision fire two packets (ff_hot, 1.4 V, 150 uA), so
       the ripple reaches 32 mV to 41 mV.
     - Ripple row
     - No plain filter on the tap. The divider is compensated by a capacitor
       across the upper resistor. The comparator strobes at the CLK edge and
       ctrl acts 15 ns later.
     - ``function`` bench prints ``packets_max``, the most packets that one
       crossing of the trip level fired in any of its four cases (own row
       ``packets_per_decision``, at most 1 at every corner). ``ripple`` row.
   * - 3
     - A fast falling plate puts 2.2 V to 2.3 V across the core devices above
       a 1.3 V input (ff_hot, regulating).
     - Device rating
     - The falling plate edge is slow enough that the recharging NMOS holds
       its node near VIN.
     - ``function`` bench prints ``stress_max_v`` (own row ``core_stress``,
       at most 1.95 V).
   * - 4
     - VALID lasts only while the strobe is high, so ctrl never sees it and
       pumps without end (tt, 1.2 V, no load).
     - Every regulation row
     - VALID and ABOVE are held in latches until the next strobe. VALID
       clears when the strobe rises and sets when the StrongARM resolves.
     - ``function_typical``. ``comparator`` bench case with VOUT at 1.2 V
       (own row ``comparator_low_supply``, must read as pump).
   * - 5
     - PHASE_B registered from PHASE_A flips one clock late, so a burst moves
       two packets of each segment (ff_hot, 1.4 V).
     - Ripple row
     - One toggle enable flips both phases on the same TICKD.
     - Control logic testbench (``tests/ctrl_tb.sv``, on the RTL and on the
       synthesised netlist), ``packets_max`` and the ``ripple`` row. The
       ``logic`` bench checks every PHASE_B flip against the rule in a loop
       closed by the model (``logic_bench``), and the planted fault
       ``tests/faults/ctrl_late_phase_b.patch``, this very slip, must fail
       it.
   * - 6
     - The trim span has no room for a centre shift at a corner.
     - trim_span row
     - A step of 7.9 mV from identical unit resistors and switches wide
       enough that the centre stays within 1.5 mV of 1.800 V.
     - ``trim`` bench (``trim_step``, ``trim_span``, and the printed
       ``centre_error_mv``).
   * - 7
     - The quiescent budget left out the circuits that switch at the clock
       rate (tt, 1.2 V, no load).
     - Quiescent margin
     - A budget of 9 uA built from every circuit that switches per clock.
     - ``quiescent`` bench, which prints the VIN-domain and VOUT-domain
       currents apart.
   * - 8
     - No-load transients outgrow the CPU budget (ff_hot, 1.4 V, high
       range).
     - CI time
     - Every case starts near its steady state. Full-load cases keep 2.5 us
       to 6 us of regulation. No-load cases find the trip level and the lift
       of one packet under a 20 uA pull, and the mean is the trip level plus
       half a lift.
     - The CPU of every bench is in the README. ``make noload-check``
       compares the short no-load mean with a full-length run.
   * - 9
     - Start-up at ss_cold is limited by the PMOS threshold and takes 27 us
       to 33 us.
     - startup row
     - ``mosdub_precharge`` charges VOUT to near VIN before pumping.
     - ``startup`` bench prints the time and the precharged level
       (``precharge_v``).
   * - 10
     - READY trusts the first valid ABOVE.
     - Wrong READY
     - Withdrawn. READY is not part of the specification and was left out.
     - None needed.
   * - 11
     - Re-enabling with VOUT still at 1.8 V turns the precharge switch on
       from VOUT back into VIN.
     - Output collapse
     - See R2 below.
     - ``startup`` bench re-enables after 2 us with EN low and prints the
       lowest output (own row ``reenable_minimum``, at least 1.75 V).

Findings measured on the first release
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Finding
     - Severity
     - Fix
     - Test or run
   * - M1
     - The comparator's apparent 3 mV hysteresis came from the simulator.
       With a 1 ns maximum step, Gear damped the StrongARM's regeneration, so
       near the threshold decisions came late or wrong and one crossing fired
       up to five packets.
     - Every regulation row
     - Source breakpoints 125 ps apart over the regeneration after each CLK
       edge (``scripts/step_window.tcl``), with trtol 1. The comparator bench
       keeps a 50 ps maximum step.
     - ``comparator`` bench prints ``offset_mv``, ``hysteresis_mv`` and
       ``unresolved``. ``packets_per_decision`` at every corner.
   * - M2
     - Against a 25 ps reference, the first release read the mean 1.3 mV
       high, the ripple 4.7 mV high and the efficiency 1.85 points low.
     - Every figure
     - The step control of M1 and M3.
     - ``make convergence`` halves the step control at every corner and
       checks every figure against its limit (``doc/convergence.rst``).
   * - M3
     - The regeneration comes later at ss_cold. The latch splits 5.3 ns to
       6.3 ns after the CLK source edge there, against 2.0 ns to 3.6 ns at tt
       and ff_hot.
     - Every figure at ss_cold
     - The slow process takes a window from 1.5 ns to 8 ns.
     - ``make convergence`` at ss_cold.
   * - M4
     - Device evaluation of the kit cells of ctrl took 65% of a
       whole-regulator run.
     - CI time
     - ctrl keeps only what regulation needs, 247 transistors against 459.
     - Synthesis report in ``build/ctrl/yosys.log``. Every bench's CPU in the
       README.
   * - M5
     - Headroom at ss_cold was thin. The pump fired on about 90% of decisions
       at 1.1 V, 0 C and 150 uA.
     - Regulation at ss_cold
     - pfet_01v8_lvt output switches, 8 um by 0.35 um.
     - ``pump`` bench of ``signoff/mosdub_pump.toml`` on the extracted pump
       (``pump_current``, at least 165 uA, design target 180 uA).
   * - M6
     - Start-up at ss_cold met 30 us by 0.03 us.
     - startup row
     - The precharge ends on a detector in ``mosdub_precharge`` (R1), and
       its switch conducts only while VOUT is below VIN (R2). The switch is
       a 4000 um pfet_01v8_hvt with a fast gate pull-down, so that it lifts
       the output within the two TICKDs that the backstop allows (M11).
     - ``startup`` row at every corner, extracted, against the budget of
       20 us.
   * - M7
     - The plate skew of 6.9 ns at ss_cold, measured with fixed capacitor
       loads, moved only 0.01 pC backwards per packet against 16.65 pC
       forward.
     - None on its own
     - The skew rows are replaced by the charge that they stood for.
     - Own row ``backward_charge`` in the ``drivers`` bench, which now drives
       the pump itself. The skew is printed.
   * - M8
     - A core NMOS size stopped plain ngspice with a negative u0 and Pclm,
       which signoff's ng_nomodcheck hides.
     - Fatal model error
     - The pair is 4.8 um in two fingers, which passes in both of ngspice's
       binning modes.
     - ``make modelcheck`` runs every leaf in plain ngspice at five corners
       and both modes. It later caught the 4 um NMOS of the A plate drivers
       and the 2000 um precharge switch, now 4.8 um and two devices of
       1000 um (doc/failures/total-width-bins.rst).
   * - M9
     - XCref was sized for 1 pF, while TAP carries 1.40 pF, which gave
       0.4 mV of offset from the kickback. The comparator bench read TAP
       inside that kick.
     - Offset
     - XCref is 25.7 um square (1.34 pF). The bench reads the tap 1 ns before
       each strobe on a 0.1 mV-a-strobe ramp.
     - ``comparator`` bench (``offset_mv``).
   * - M10
     - The leaf schematics were grids of devices joined by labels, typed out
       by scripts that were not kept.
     - Review
     - The core, the comparator and the precharge switch are drawn with
       wires by the Tcl script beside each schematic, which is committed and
       named in the schematic.
     - ``tclsh xschem/NAME.tcl`` writes the schematic again, and
       ``make netlists`` netlists it.
   * - M11
     - In the first clean-clone CI run of the revision, the backstop of two
       TICKDs ended the precharge before its switch had turned on at
       ss_cold. The output was precharged to 0.007 V and start-up took
       24.7 us.
     - Start-up budget
     - The switch's gate pull-down is 2 um, the switch is 4000 um, and the
       detector's node x has 60 fF to ground, without which the faster
       output tripped it at 0.5 V.
     - ``startup`` row at every corner. ``precharge`` bench
       (``charged_gap_mv``) at every corner and crossing.
       doc/failures/precharge-speed.rst.
   * - M12
     - In the same run, the no-load measurement refused five regulation
       runs. The trip level spread by up to 0.45 mV over the mismatch
       samples at 1.1 V, and at ff_hot the pump fired on two decisions in a
       row under the bench pull.
     - Rows not judged
     - The no-load trip level allows 0.6 mV, and packets in a row share
       their lift. packets_per_decision keeps its 0.25 mV.
     - tests/measure.test. ``vout_trimmed`` and ``vout_trimmed_mismatch``
       in every CI run. doc/failures/noload-trip-spread.rst.
   * - M13
     - The drivers bench read a plate skew of 200 ns at ss_cold_1v4, from a
       plate that crosses mid-swing more than once on an edge.
     - Printed figure wrong
     - The skew takes the first crossing after each flip.
     - ``drivers`` bench at the crossings (doc/crossings.rst).
       doc/failures/skew-bounce.rst.
   * - M14
     - Against a 60 us run with no load at tt, the short no-load mean of the
       high range read 3.8 mV high. A packet after 39 us of idling lifted
       the output by 10.2 mV, against 18.4 mV for the first packet of a
       short case.
     - Error rows read high
     - None yet. In the clean-clone CI run of commit 6ac919a every
       high-range no-load mean lay at least 3.4 mV above 1.800 V, so the
       rows read pessimistically. The real-number model gives the no-load
       interval and mean at every corner.
     - ``make noload-check`` (doc/convergence.rst). ``make model-records``
       (doc/model.rst).

Review of the revision after the first release
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - VALID cannot end the precharge at 1.1 V, because no decision is valid
       below about 1.3 V on VOUT.
     - No start-up
     - The precharge ends on CHARGED from the detector in
       ``mosdub_precharge`` (VOUT within about 0.1 V of VIN), with a backstop
       of two TICKDs. The pump then runs by default.
     - ``startup`` row at every corner. The control logic testbench starts
       with no valid decision and no CHARGED. The ``logic`` bench starts the
       model from 0 V, with and without a reference (``logic_bench``).
   * - R2
     - Re-enabling with a charged output turns the precharge switch on
       backwards.
     - Output collapse
     - The precharge switch conducts only while the detector senses VOUT
       below VIN.
     - Own row ``reenable_minimum`` at every corner, extracted. ``precharge``
       bench (``reenable_drop_mv``).
   * - R3
     - The CI time exceeded its budget.
     - CI time
     - Short cases near steady state, ctrl halved, the convergence study
       outside CI.
     - The CPU of every bench and of the clean-clone CI run in the README.
   * - R4
     - A step limit only at the clock edges misses flip-flops that flip
       inside one long step.
     - Every regulation row
     - trtol 1 with the step window.
     - The ``function`` bench counts every phase flip before the first TICKD,
       after the fall of its TICKD pulse, or more than 3 ns later after its
       TICKD rise than the fastest flip of the run (own row ``late_flips``,
       zero at every corner). The kit flip-flop itself takes 3.4 ns to
       4.7 ns at ss_cold, so the count starts from the fastest flip.
   * - R5
     - EN low cannot both freeze the phases and pass the reset test.
     - Reset
     - The phase flops reset from the synchronised EN. EN low moves at most
       one packet a segment and leaves both phases at 0.
     - Control logic testbench (reset with unknown inputs, disable with a
       phase high). The ``logic`` bench runs the reset test in Icarus on the
       RTL and on the synthesised netlist (``logic_reset``), and drops EN at
       13 points of a TICKD period in the loop of the model
       (``logic_bench``).

Review of the model and the logic bench
---------------------------------------

One reviewer with no part in the work read the specification, the plan,
the model, its block runs and tests, and the logic bench, and worked cases
with mutated copies of the control logic and of the model in Icarus. Each
finding below was shown with a run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - A control logic whose precharge ends after one TICKD without
       CHARGED passed the logic bench, because from 0 V the precharge never
       reads CHARGED and the checker bounded it only from above.
     - Start-up
     - The checker requires two TICKDs of precharge unless it ends on a
       TICKD that read CHARGED.
     - ``logic_bench``. The mutant now gives 2 errors.
   * - V2
     - The model's tests ran with no top-plate parasitic, so a model with
       the top-plate terms reversed passed them, while its efficiency at
       tt moved by 0.7 points.
     - Model agreement
     - Tests of the headroom with a top-plate ratio of 0.1 against
       C (VIN (2 + r) - (1 + r) VOUT), and of the input current with both
       ratios at 0.1 against the hand value of 604.8 uA.
     - ``tests/model.test``
   * - V3
     - The bottom-plate test asked only for a loss above 3 points, so a
       factor of 2 in that term passed.
     - Model agreement
     - The input-current test of V2 holds the term within 1%.
     - ``tests/model.test``
   * - V4
     - The control lines that turn the block runs' currents into
       resistances and capacitances had no test, so a factor of 2 there
       passed.
     - Model parameters
     - Tests of those lines.
     - ``tests/blocks.test``
   * - V5
     - The samples reader and the figure readers took 0x10 as a number,
       because Tcl does.
     - Garbled input
     - Plain decimals only.
     - ``tests/spectrum.test``, ``tests/blocks.test``
   * - V6
     - The switches are read at a fixed half swing of 0.2 V, while the
       model's delivering node swings 0.58 V at 1.2 V and 0.95 V at
       1.4 V. The recharge switch at ff_hot reads 1880 ohm with 0.8 V on
       its gate.
     - Small
     - None. With the recharge switch at 700 ohm the model's efficiency
       moved by less than 0.001 points, and its ripple at ff_hot by
       1.3 mV.
     - doc/model.rst
   * - V7
     - The capacitance run holds the partner node, which in operation moves
       against the node, so their 0.34 pF of coupling in segment B counts
       once, not twice.
     - Small
     - None. Counting it twice moved the model's efficiency at tt by 0.15
       points.
     - doc/model.rst

Review of v0.3
--------------

A review of v0.3 read the netlists, the layout and the waveforms, ran cases
that no row covers, and traced figures back to their simulations. The
findings below belong to this release. D4 to D6, D8, D14 to D16 and D18 to
D20 come with later releases and are not built yet. Figures are on the pump
extracted and the other blocks from their schematics unless a row says
otherwise, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The trim held only without mismatch. Over eight samples the largest
       step read 8.11 mV to 8.51 mV and two spans 116.1 mV and 119.1 mV,
       because a binary bit swapped up to 31 units of 1.5% sigma.
     - trim_step and trim_span on silicon
     - A tap-select string moves one unit a code, through five NMOS switches
       on every path, with units of res_high_po_1p41 at 0.145% sigma and
       bodies split between VOUT and ground so that the tap follows VOUT
       (doc/failures/trim-mismatch.rst, divider-tap-tail.rst).
     - trim_step_mismatch and trim_span_mismatch, locked, over eight
       samples in CI. The closing CI run, of commit 94b0fba, gave steps of
       7.85 mV to 7.92 mV on every sample and spans of 121.8 mV or more,
       and 7.87 mV to 7.90 mV and 122.1 mV or more at the three corners
       (doc/records/ci.md).
   * - D2
     - Held segments started at the symmetric point, where both switches of
       each side conduct (segment B at 1.66 V to 1.68 V through every
       low-range function run at tt).
     - Quiescent and low-range efficiency
     - bench::write_deck starts every flying node of a charged case in the
       latched state of phase 0, node 1 at VIN and node 2 at the output, and
       the quiescent bench checks that the held segment stays latched
       (doc/failures/held-segment-state.rst).
     - ``tests/bench.test`` (latched state). Every whole-regulator row of
       the closing CI run, with the figures before and after in the README.
   * - D3
     - The quiescent row and every no-load mean came from runs with a
       20 uA pull, computed from the trip level, the lift and the packet
       rate.
     - Honesty of the quiescent row
     - The quiescent bench runs the low range with no load and no pull for
       three whole packet intervals after it settles, and averages the cell
       current over them (doc/failures/noload-condition.rst).
     - quiescent row in CI, 4.679 uA at tt in the closing CI run.
       ``make noload-check`` compares the short no-load means with
       full-length runs (doc/convergence.rst).
   * - D7
     - No no-load current over temperature (17.1 uA at ff_hot, partly D2).
     - Datasheet
     - ``make noload-current`` runs the quiescent bench at every corner and
       at 0 C, 27 C and 70 C.
     - The datasheet's no-load table: 4.386 uA to 8.522 uA over the three
       corners at 0 C, 27 C and 70 C, the most at ff_hot and 70 C.
   * - D9
     - backward_charge netted the pin currents and read 0.53% at ss_cold
       against 0.67% per device.
     - Guard of finding 1
     - The drivers bench integrates each core switch by its direction, with
       the leakage taken out, and reads the largest share of any switch
       (doc/failures/backward-netted.rst).
     - backward_charge: 0.285% at tt, 0.981% at ss_cold, 0.026% at
       ff_hot (``signoff sim ... drivers``), against 0.188%, 0.532% and
       0.022% netted.
   * - D10
     - The ripple came from five packet intervals at ff_hot and 1.4 V.
     - Ripple row reads low
     - At 1.4 V the high-range full-load case runs 14 us and the bench fails
       under 20 intervals (doc/failures/ripple-window.rst).
     - ripple row, with ripple_intervals printed beside it. The closing CI
       run held 25, 31 and 22 intervals at tt, ss_cold and ff_hot, and read
       11.22 mV, 11.56 mV and 15.86 mV.
   * - D11
     - Convergence was shown for the function and startup benches only,
       and the halved schematic run at tt, 1.1 V, low range failed with
       "Timestep too small".
     - Honesty of every regulation row
     - ``make convergence`` covers the function, startup, regulation
       (ss_cold at 1.1 V, ff_hot at 1.4 V) and quiescent benches and every
       stress figure. The failed run stopped at a corner of the halved step
       window, whose times had been rounded to four digits. They are now
       written exactly (doc/failures/halved-window-corners.rst).
     - doc/convergence.rst.
   * - D12
     - The model-moving circuit fault edited the layout script.
     - Fault coverage
     - The pump is drawn from the sizes of its schematics, so a slip there
       reaches the drawn pump and the model. The layout patch is kept as a
       layout fault.
     - ``pump_capacitor_slip`` fails model_headroom (145.7 uA at tt,
       129.6 uA at ss_cold, 162.7 uA at ff_hot against 180 uA).
       ``layout_narrow_capacitors`` fails LVS in
       ``signoff/mosdub_pump.toml``.
   * - D13
     - README claims had no record, core_stress covered steady cases only,
       and model_headroom's supply read 1.2 V.
     - Honesty
     - The closing CI run's table is committed under doc/records/ with the
       command that wrote it. The startup bench prints the stress of the
       start-up and the re-enable as the own row startup_stress, at 1.4 V. The row's
       text names the 1.1 V input of its case.
     - doc/records/ci.md, startup_stress in CI.
   * - D17
     - ``tclsh tools/trim.tcl 1.2`` printed 15 and exited 0.
     - Production
     - The script fails where the clamped code leaves the output more than
       40 mV from 1.800 V (doc/failures/trim-dead-part.rst).
     - ``tests/trim.test``.
   * - D21
     - CI took 40 minutes here and more than 120 minutes on another machine
       of this kind.
     - A submission may not land
     - The regulation bench runs only the cases that its rows read at each
       supply, and ctrl as XSPICE event cells timed from transistor runs
       outside 1.2 V. The step window's corners sit 250 ps apart instead of
       125 ps, except at the fast process, which saves about 8% of the
       Newton iterations. The start-up stress row reads 1.4 V instead of
       repeating the slow corner's 1.1 V run. The trim bench interpolates
       10 mV sweeps, and the model bench runs its transistor case at tt
       only. The headroom bench runs only the block runs and the model case
       that its row reads, which took the planted faults from 267 s to
       11 s, the comparator bench holds its short steps only where it reads
       or resolves, and the pump's configuration runs beside the
       regulator's. The clean-clone CI runs of commits 6830977, 9b0f60d,
       2166e20 and 94b0fba took 28.5, 33.2, 39.8 and 48.3 minutes. The last
       two did less work than the second, on a machine that ran the
       unchanged benches 1.1 to 1.8 times as long and then slower again.
       Each is over the 25 minutes kept as the bound, so this finding stays
       open. A looser charge tolerance, a longer
       largest step and shorter cases were measured and not taken, because
       each moved figures toward or beyond the convergence limits.
     - The README's CPU table from the closing clean-clone CI run, ``make
       profile``, ``make convergence`` (250 ps against 125 ps), ``make
       ctrl-events-check``, and the studies of tolerances and case lengths
       (doc/convergence.rst).
   * - P1
     - With 0.5% units a step of 7.93 mV fails its window 3.8% of the
       time.
     - trim_step_mismatch
     - Every unit is 0.25% sigma or better (0.145% for the units, 0.128% for
       the adjust resistor), checked with a 300-instance mismatch run.
     - trim_step_mismatch and trim_span_mismatch.
   * - P2
     - The 1.81 Mohm string drew 1 uA from VOUT, a third of the no-load
       current.
     - No-load budget
     - The string is 7.2 Mohm or more and draws at most 0.25 uA at 1.8 V.
     - quiescent row.

Found while recording v0.4
--------------------------

Making the records outside CI again for this release turned up one more
fault.

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Row at risk
     - Fix
     - Test or run
   * - W1
     - The model kept v0.3's divider unit of 7.93 kohm, so its string drew
       about 1 uA against the circuit's 0.23 uA, and ``make model-records``
       gave no-load intervals within 1% of v0.3's.
     - model_agreement, and the model's no-load records
     - The model takes the unit of 34.9 kohm (doc/failures/model-divider-unit.rst).
     - ``make model-records`` (doc/model.rst) and model_agreement in CI.

Found after v0.4
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 12 30 32

   * - No.
     - Failing case
     - Row at risk
     - Fix
     - Test or run
   * - W2
     - EN rising on a floating output overshoots, since the tap starts low.
       The string's 0.24 uA, and P2's 0.25 uA, held only at typical
       resistance or above.
     - None
     - The datasheet and the README state both.
     - None, a change of documents.
