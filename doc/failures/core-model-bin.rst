Core NMOS in a broken model bin
===============================

The v0.1 core NMOS (nfet_01v8, 6 um in two fingers) stopped plain ngspice at ff with 'u0 at current temperature is not positive' and 'Pclm is not positive'. Without ngbehavior=hsa, ngspice picks the bin by the total width, and the combined library's 5 um to 7 um bin at 0.15 um has a negative mobility at ff. Widths above 7 um fail the same way in the ngspice library at every corner. With hsa, as signoff runs, the bin follows the 3 um finger and the device passes, which is why ng_nomodcheck alone did not show it. The pair is now 4.8 um in two fingers, which passes both libraries in both modes at every corner (`tclsh scripts/modelcheck.tcl`).
