Quiescent window holding the start-up burst
===========================================

The first finished quiescent run (tt, 20 us from 1.78 V) printed 44.8 uA against a limit of 10 uA. Its window began at the first packet after a skipped decision, which at no load still lies inside the burst that lifts the output from 1.78 V to the threshold. That burst charges the output capacitor by about 30 mV, which is most of the charge in the window.

Between bursts the same run drew 2.5 uA to 2.7 uA from the cell, and one settled burst of two packets drew 32 pC. The window now holds only settled intervals. It runs from the first burst that follows a gap of at least ten decisions to the last such burst. Where the run holds only one such burst, it runs from the point before that burst where the output falls through its final value to the end of the run, which is one whole interval in another phase. The run is now 32 us long. The whole `signoff run` then gave 6.61 uA at tt, over a settled window from 6.12 us to 23.12 us.
