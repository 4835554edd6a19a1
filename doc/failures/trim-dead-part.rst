Trim script programming a dead part
===================================

`tclsh tools/trim.tcl 1.2` printed code 15 and exited 0. An output of 1.2 V means that the pump never ran, yet the script clamped the code to the top of the span with a warning, so a tester that reads only the exit status would program the part as trimmed. The clamp was meant for parts just beyond the span, which the top or bottom code still brings within the trimmed window of 40 mV.

The script now works out where the clamped code leaves the output. If that lies more than 40 mV from 1.800 V, it exits 1 with a message that gives the output, the code and the trimmed level. An output just beyond the span still clamps with the warning. tests/trim.test holds both cases, 1.2 V failing and 1.6420 V and 1.9663 V clamping.
