Control ports swapped by synthesis
==================================

read_slang writes the ports of the gate-level mosdub_ctrl with EN before TICKD, unlike the RTL. A SPICE subcircuit in that order would swap the two pins. The netlist generator therefore takes the port order as an argument and fails when it does not match the module's ports.
