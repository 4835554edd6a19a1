Design review
=============

The plan of mosdub was reviewed before design work by reviewers who had no
part in it. They worked concrete cases through the plan by hand and reported
only faults that they could show. A second reading of the plan and the
specification added the re-enable case at the end of the table. Each finding
is listed here with the test or run that covers it in this release. Where a
part is not built yet, its test is on the list of unmet figures in
``signoff/pending``.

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
     - ``drivers`` bench prints the plate skew (own rows ``plate_skew_a`` and
       ``plate_skew_b``, 0.3 ns). ``efficiency_high`` and ``efficiency_low``
       in the ``regulation`` bench.
   * - 2
     - Tap lag lets one decision fire two packets (ff_hot, 1.4 V, 150 uA), so
       the ripple reaches 32 mV to 41 mV.
     - Ripple row
     - No plain filter on the tap. The divider is compensated by a capacitor
       across the upper resistor. The comparator strobes at the CLK edge and
       ctrl acts 15 ns later.
     - ``function`` bench prints ``packets_max`` (own row
       ``packets_per_decision``, at most 1 at 1.4 V). ``ripple`` row. The
       own row misses at ff_hot (5, whole ``signoff run``, schematic). A
       hand run with the tap saved showed that the tap follows the output
       and the comparator has about 3 mV of hysteresis, so the row is listed
       in ``signoff/pending``.
   * - 3
     - A fast falling plate puts 2.2 V to 2.3 V across the core devices above
       a 1.3 V input (ff_hot, regulating).
     - Device rating
     - The falling plate edge is slow, so the recharging NMOS holds its node
       near VIN. The drivers' falling edge is set between 10 ns and 20 ns.
     - ``function`` bench prints ``stress_max_v`` (own row
       ``core_stress``, at most 1.95 V).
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
     - Control logic testbench (``tests/ctrl_tb.sv``), ``packets_max`` and
       the ``ripple`` row.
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
     - Each no-load case starts a few millivolts below the threshold, and the
       mean is taken over whole packet intervals.
     - Every bench's CPU time at tt is recorded in the README.
   * - 9
     - Start-up at ss_cold is limited by the PMOS threshold and takes 27 us
       to 33 us.
     - startup row
     - ``mosdub_precharge`` charges VOUT to about VIN before pumping.
     - ``startup`` bench prints the time and the precharged level
       (``precharge_v``).
   * - 10
     - READY trusts the first valid ABOVE, so it rises early with VREF late
       and stays high with CLK stopped.
     - Wrong READY
     - READY rises after a valid BELOW and then a valid ABOVE, and falls
       after 32 pumping clocks without a valid ABOVE.
     - Not built in this release. READY and its testbench are listed as
       unmet in ``signoff/pending``.
   * - 11
     - Re-enabling with VOUT still at 1.8 V turns the precharge switch on
       from VOUT back into VIN, and VOUT falls to about 1.14 V (1.1 V input,
       no load).
     - Output collapse
     - ctrl starts the precharge only after VALID is low on two TICKDs in a
       row. A start that sees VALID goes straight to pumping, and the
       precharge ends at the first VALID.
     - ``startup`` bench re-enables after 10 us with EN low and prints the
       lowest output (own row ``reenable_minimum``, at least 1.75 V). The
       control logic testbench covers a start with one unresolved decision.
       The row is met at every corner (1.813 V at tt, 1.795 V at ss_cold,
       1.813 V at ff_hot, schematic, whole ``signoff run``).
