Non-numeric samples read as numbers
===================================

The measurement code first accepted the text nan as a number, because Tcl's string is double does. A garbled record would then have given a figure. read_table now rejects NaN and infinite values, and the measurement tests hold a garbled table that must fail.
