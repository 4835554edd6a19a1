Datasheet curves
================

mosdub regulates by skipping pump decisions, so its output moves little with
load or input, while its efficiency falls at light load, where the idle
currents of the comparator, divider, drivers and logic weigh more against
the load. The curves on this page show both. Every regulator curve comes
from the whole regulator in ngspice, with the pump extracted from its layout
(capacitance only) and every other block from its schematic. The trim curve
comes from the divider's schematic alone, and the ripple spectrum from the
real-number model.

You rebuild the records with ``make curves`` and the pictures with
``make plots``. ``make curves`` runs ``scripts/curves.tcl``, which starts each
run below with ``signoff sim`` in a folder of its own under build/datasheet,
four at a time. ``make plots`` runs ``scripts/plots.tcl``, which reads those
folders and writes the pictures into doc/. It stops with a message when a
record is missing, garbled or short.

Every run on this page was made once on 2026-12-25, on the circuits of
commit 6bb3d4c, which commit e7789e3 leaves unchanged, at the nominal
sample (``--samples 0``, so no mismatch). Every
regulator run trims its part first at 1.2 V and 27 C from one untrimmed
run, and holds that code. The code was -1 at every corner and every supply.

Efficiency against load
-----------------------

.. image:: efficiency.png

The load sweep (``benches/load_sweep.tcl``) runs one case a load, each from
1.80 V, and takes its figures over whole packet intervals after the first
skipped decision, as the sign-off's regulation cases do. The loads are
150 uA, 100 uA and 50 uA in the high range and 20 uA, 10 uA and 5 uA in the
low range, with cases of 4 us, 5 us and 8 us, and of 7.5 us, 9 us and 14 us.
They were chosen so that every case, at most 15 us long, holds at least two
whole packet intervals at ff_hot, where a packet lifts the output most. Each
corner runs at its own supply, so ss_cold runs at 1.1 V and ff_hot at 1.4 V,
and these efficiencies differ from the sign-off's efficiency rows, which run
at 1.2 V at every corner.

The table comes from ``signoff sim sweeps/datasheet.toml load_sweep_high
--corner C --samples 0 --out build/datasheet/load_sweep_high_C`` and the
same with load_sweep_low, for C of tt, ss_cold and ff_hot, run on
2026-12-25 on the schematic with the extracted pump.

=====  =======  =============  ==================  =================
Range  Load     tt, 1.2 V      ss_cold, 1.1 V      ff_hot, 1.4 V
=====  =======  =============  ==================  =================
High   150 uA   71.82 %        76.91 %             61.56 %
High   100 uA   71.07 %        76.46 %             60.54 %
High   50 uA    69.10 %        74.52 %             57.81 %
Low    20 uA    62.82 %        68.85 %             51.16 %
Low    10 uA    55.04 %        61.46 %             42.76 %
Low    5 uA     44.32 %        50.39 %             32.53 %
=====  =======  =============  ==================  =================

The low range falls to 32.53% at 5 uA at ff_hot. The specification's
low-range efficiency row is at 20 uA and 1.2 V, so no row applies at 5 uA.

Each case's window held the packet intervals below, from the same runs.
The fewest were three, at 5 uA in the low range and 50 uA in the high range
at ff_hot.

=====  =======  ====  =======  ======
Range  Load     tt    ss_cold  ff_hot
=====  =======  ====  =======  ======
High   150 uA   10    17       5
High   100 uA   8     14       4
High   50 uA    6     11       3
Low    20 uA    13    23       7
Low    10 uA    7     13       4
Low    5 uA     7     11       3
=====  =======  ====  =======  ======

Mean output
-----------

.. image:: output.png

The means against load come from the same runs as the efficiency table.

=====  =======  ===========  ===============  ==============
Range  Load     tt, 1.2 V    ss_cold, 1.1 V   ff_hot, 1.4 V
=====  =======  ===========  ===============  ==============
High   150 uA   1.79866 V    1.79653 V        1.80262 V
High   100 uA   1.79954 V    1.79738 V        1.80355 V
High   50 uA    1.80067 V    1.79858 V        1.80476 V
Low    20 uA    1.79720 V    1.79689 V        1.79785 V
Low    10 uA    1.79740 V    1.79710 V        1.79813 V
Low    5 uA     1.79753 V    1.79724 V        1.79825 V
=====  =======  ===========  ===============  ==============

The means against input are at tt, in the high range, at 150 uA. The
1.1 V, 1.3 V and 1.4 V points come from ``signoff sim sweeps/datasheet.toml
input_sweep --corner tt --at vdd=V --samples 0 --out
build/datasheet/input_sweep_tt_1vX``, run on 2026-12-25 on the schematic
with the extracted pump. The 1.2 V point was not run on its own. It is the
150 uA case of load_sweep_high at tt, whose supply is 1.2 V.

=====  ==========  ==========  ==================
Input  Mean        Efficiency  Packet intervals
=====  ==========  ==========  ==================
1.1 V  1.79703 V   77.15 %     15
1.2 V  1.79866 V   71.82 %     10
1.3 V  1.80009 V   66.81 %     7
1.4 V  1.80097 V   62.29 %     6
=====  ==========  ==========  ==================

Over every point on this page the trimmed mean stays within 4.8 mV of
1.80 V, against the specification's 40 mV.

Trim
----

.. image:: trim.png

The trim bench (``benches/trim.sp``) holds the output at a DC level, sweeps
it, and gives for each code the output at which the divider's tap equals the
0.6 V reference. The table comes from ``signoff sim signoff/mosdub.toml trim
--corner C --samples 0 --out build/datasheet/trim_C``, run on 2026-12-25 on
the divider's schematic. The pump and the comparator are not in this bench.
The three corners differ by at most 0.47 mV at any code.

=====  ========  ========  ========
Code   tt        ss_cold   ff_hot
=====  ========  ========  ========
-16    1.6776 V  1.6776 V  1.6777 V
-15    1.6855 V  1.6855 V  1.6855 V
-14    1.6934 V  1.6934 V  1.6934 V
-13    1.7013 V  1.7013 V  1.7013 V
-12    1.7092 V  1.7092 V  1.7092 V
-11    1.7171 V  1.7171 V  1.7170 V
-10    1.7250 V  1.7250 V  1.7249 V
-9     1.7329 V  1.7329 V  1.7328 V
-8     1.7408 V  1.7408 V  1.7406 V
-7     1.7487 V  1.7487 V  1.7485 V
-6     1.7566 V  1.7566 V  1.7564 V
-5     1.7645 V  1.7645 V  1.7643 V
-4     1.7724 V  1.7724 V  1.7722 V
-3     1.7803 V  1.7803 V  1.7801 V
-2     1.7881 V  1.7882 V  1.7880 V
-1     1.7960 V  1.7960 V  1.7959 V
0      1.8040 V  1.8040 V  1.8035 V
1      1.8119 V  1.8119 V  1.8114 V
2      1.8197 V  1.8198 V  1.8193 V
3      1.8276 V  1.8276 V  1.8272 V
4      1.8355 V  1.8356 V  1.8351 V
5      1.8434 V  1.8434 V  1.8430 V
6      1.8513 V  1.8513 V  1.8509 V
7      1.8592 V  1.8592 V  1.8588 V
8      1.8671 V  1.8671 V  1.8667 V
9      1.8750 V  1.8750 V  1.8746 V
10     1.8829 V  1.8829 V  1.8825 V
11     1.8908 V  1.8908 V  1.8903 V
12     1.8987 V  1.8987 V  1.8982 V
13     1.9066 V  1.9066 V  1.9061 V
14     1.9145 V  1.9145 V  1.9140 V
15     1.9224 V  1.9224 V  1.9219 V
=====  ========  ========  ========

Start-up
--------

.. image:: startup.png

The start-up curves are the discharged case of the startup bench, at 1.1 V
in the high range with no load, from
``signoff sim signoff/mosdub.toml startup --corner C --at vdd=1.1
--samples 0 --out build/datasheet/startup_C``, run on 2026-12-25 on the
schematic with the extracted pump. Time runs from EN. The bench stops once
the output passes 1.76 V, so the curves end there and do not show the
output settling at 1.8 V.

=======  ======================  ===========================  ===============
Corner   Time from EN to 1.75 V  Output as PRECHARGE falls    End of record
=======  ======================  ===========================  ===============
tt       8.94 us                 1.062 V                      9.13 us
ss_cold  13.95 us                0.520 V                      14.15 us
ff_hot   7.54 us                 1.094 V                      7.70 us
=======  ======================  ===========================  ===============

Ripple spectrum
---------------

.. image:: spectrum.png

The ripple spectrum is not from transistors. It comes from the real-number
model at tt, 1.2 V and 150 uA in the high range, sampled every 20 ns for
1.31 ms, which ``make model-records`` wrote on 2026-12-25 as
build/model/records/spectrum_tt.csv, a table of frequency in Hz and
amplitude in dBV. The plot reads that file as it stands, and the section
Output spectrum of the document Real-number model describes the run. The
largest tones of that record are below. The plot was also tried on the
hand-written spectrum in tests/cases/spectrum.csv, and it refuses
tests/cases/spectrum_garbled.csv and tests/cases/spectrum_falling.csv.

==========  ==========  =========
Frequency   Amplitude   Amplitude
==========  ==========  =========
3.051 MHz   -52.45 dBV  2.385 mV
846.1 kHz   -59.86 dBV  1.016 mV
3.898 MHz   -60.29 dBV  0.967 mV
6.949 MHz   -61.79 dBV  0.814 mV
2.205 MHz   -62.89 dBV  0.717 mV
6.103 MHz   -65.68 dBV  0.520 mV
9.9998 MHz  -66.00 dBV  0.501 mV
==========  ==========  =========
