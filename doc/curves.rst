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

Every run on this page was made once on 2026-12-26, on the circuits of
commit 1bc6e82, at the nominal sample (``--samples 0``, so no mismatch). Every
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
2026-12-26 on the schematic with the extracted pump.

=====  =======  =============  ==================  =================
Range  Load     tt, 1.2 V      ss_cold, 1.1 V      ff_hot, 1.4 V
=====  =======  =============  ==================  =================
High   150 uA   72.06 %        77.37 %             61.76 %
High   100 uA   71.59 %        77.02 %             60.78 %
High   50 uA    70.01 %        75.57 %             58.24 %
Low    20 uA    65.79 %        71.35 %             50.67 %
Low    10 uA    59.79 %        65.29 %             42.37 %
Low    5 uA     50.60 %        55.88 %             32.35 %
=====  =======  =============  ==================  =================

The low range falls to 32.35% at 5 uA at ff_hot. The specification's
low-range efficiency row is at 20 uA and 1.2 V, so no row applies at 5 uA.

Each case's window held the packet intervals below, from the same runs.
The fewest were three, at 50 uA in the high range at ff_hot.

=====  =======  ====  =======  ======
Range  Load     tt    ss_cold  ff_hot
=====  =======  ====  =======  ======
High   150 uA   9     14       4
High   100 uA   8     14       4
High   50 uA    7     12       3
Low    20 uA    14    25       8
Low    10 uA    8     14       5
Low    5 uA     6     12       4
=====  =======  ====  =======  ======

Mean output
-----------

.. image:: output.png

The means against load come from the same runs as the efficiency table.

=====  =======  ===========  ===============  ==============
Range  Load     tt, 1.2 V    ss_cold, 1.1 V   ff_hot, 1.4 V
=====  =======  ===========  ===============  ==============
High   150 uA   1.80015 V    1.79819 V        1.80485 V
High   100 uA   1.80137 V    1.79882 V        1.80569 V
High   50 uA    1.80253 V    1.79999 V        1.80730 V
Low    20 uA    1.79895 V    1.79835 V        1.80008 V
Low    10 uA    1.79919 V    1.79862 V        1.80033 V
Low    5 uA     1.79931 V    1.79878 V        1.80051 V
=====  =======  ===========  ===============  ==============

The means against input are at tt, in the high range, at 150 uA. The
1.1 V, 1.3 V and 1.4 V points come from ``signoff sim sweeps/datasheet.toml
input_sweep --corner tt --at vdd=V --samples 0 --out
build/datasheet/input_sweep_tt_1vX``, run on 2026-12-26 on the schematic
with the extracted pump. The 1.2 V point was not run on its own. It is the
150 uA case of load_sweep_high at tt, whose supply is 1.2 V.

=====  ==========  ==========  ==================
Input  Mean        Efficiency  Packet intervals
=====  ==========  ==========  ==================
1.1 V  1.79885 V   77.66 %     13
1.2 V  1.80015 V   72.06 %     9
1.3 V  1.80220 V   66.94 %     7
1.4 V  1.80216 V   62.40 %     5
=====  ==========  ==========  ==================

Over every point on this page the trimmed mean stays within 7.3 mV of
1.80 V, against the specification's 40 mV.

Trim
----

.. image:: trim.png

The trim bench (``benches/trim.sp``) holds the output at a DC level, sweeps
it, and gives for each code the output at which the divider's tap equals the
0.6 V reference. The table comes from ``signoff sim signoff/mosdub.toml trim
--corner C --samples 0 --out build/datasheet/trim_C``, run on 2026-12-26 on
the divider's schematic. The pump and the comparator are not in this bench.
The three corners differ by at most 0.17 mV at any code.

=====  ========  ========  ========
Code   tt        ss_cold   ff_hot
=====  ========  ========  ========
-16    1.6777 V  1.6778 V  1.6779 V
-15    1.6856 V  1.6857 V  1.6857 V
-14    1.6935 V  1.6936 V  1.6936 V
-13    1.7014 V  1.7014 V  1.7015 V
-12    1.7093 V  1.7093 V  1.7094 V
-11    1.7171 V  1.7172 V  1.7173 V
-10    1.7250 V  1.7251 V  1.7252 V
-9     1.7329 V  1.7330 V  1.7330 V
-8     1.7408 V  1.7409 V  1.7409 V
-7     1.7487 V  1.7487 V  1.7488 V
-6     1.7566 V  1.7566 V  1.7567 V
-5     1.7645 V  1.7645 V  1.7646 V
-4     1.7723 V  1.7724 V  1.7725 V
-3     1.7802 V  1.7803 V  1.7804 V
-2     1.7881 V  1.7882 V  1.7883 V
-1     1.7960 V  1.7960 V  1.7962 V
0      1.8039 V  1.8039 V  1.8040 V
1      1.8118 V  1.8118 V  1.8119 V
2      1.8197 V  1.8197 V  1.8198 V
3      1.8276 V  1.8276 V  1.8277 V
4      1.8355 V  1.8355 V  1.8356 V
5      1.8434 V  1.8434 V  1.8435 V
6      1.8512 V  1.8513 V  1.8514 V
7      1.8591 V  1.8592 V  1.8593 V
8      1.8670 V  1.8671 V  1.8672 V
9      1.8749 V  1.8750 V  1.8751 V
10     1.8828 V  1.8828 V  1.8830 V
11     1.8907 V  1.8907 V  1.8909 V
12     1.8986 V  1.8986 V  1.8988 V
13     1.9065 V  1.9065 V  1.9067 V
14     1.9144 V  1.9144 V  1.9145 V
15     1.9223 V  1.9223 V  1.9224 V
=====  ========  ========  ========

Start-up
--------

.. image:: startup.png

The start-up curves are the discharged case of the startup bench, at 1.1 V
in the high range with no load, from
``signoff sim signoff/mosdub.toml startup --corner C --at vdd=1.1
--samples 0 --out build/datasheet/startup_C``, run on 2026-12-26 on the
schematic with the extracted pump. Time runs from EN. The bench stops once
the output passes 1.76 V, so the curves end there and do not show the
output settling at 1.8 V.

=======  ======================  ===========================  ===============
Corner   Time from EN to 1.75 V  Output as PRECHARGE falls    End of record
=======  ======================  ===========================  ===============
tt       8.94 us                 1.062 V                      9.12 us
ss_cold  13.94 us                0.520 V                      14.14 us
ff_hot   7.53 us                 1.094 V                      7.68 us
=======  ======================  ===========================  ===============

Ripple spectrum
---------------

.. image:: spectrum.png

The ripple spectrum is not from transistors. It comes from the real-number
model at tt, 1.2 V and 150 uA in the high range, sampled every 20 ns for
1.31 ms, which ``make model-records`` wrote on 2026-12-26 as
build/model/records/spectrum_tt.csv, a table of frequency in Hz and
amplitude in dBV. The plot reads that file as it stands, and the section
Output spectrum of the document Real-number model describes the run. The
largest tones of that record are below. The plot was also tried on the
hand-written spectrum in tests/cases/spectrum.csv, and it refuses
tests/cases/spectrum_garbled.csv and tests/cases/spectrum_falling.csv.

==========  ==========  =========
Frequency   Amplitude   Amplitude
==========  ==========  =========
3.047 MHz   -51.98 dBV  2.518 mV
3.905 MHz   -59.97 dBV  1.004 mV
858.3 kHz   -60.17 dBV  0.981 mV
6.953 MHz   -62.15 dBV  0.781 mV
2.189 MHz   -63.92 dBV  0.637 mV
6.094 MHz   -64.87 dBV  0.571 mV
9.9998 MHz  -66.04 dBV  0.499 mV
==========  ==========  =========
