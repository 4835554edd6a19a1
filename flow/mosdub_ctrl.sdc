# mosdub_ctrl timing constraints

# Load the port budget helpers
# Port budgets count from the mean clock arrival at the registers, so the
# flow sources this file again once the clock tree is built.
source /opt/signoff/sdc.tcl

# Clock the block by TICKD
# TICKD is a pulse on every edge of the 5 MHz CLK, so 10 MHz. Only its rising
# edge clocks the flops. The waveform keeps its default, because the flow
# redefines the clock without one after global routing.
create_clock -name tickd -period 100 [get_ports TICKD]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs like the kit's smallest inverter
# The comparator's level shifters end in 0.42 um inverters and the drivers
# end TICKD in a 0.84 um one, so inv_1 is about their strength.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]

# Load the outputs with their gates and wires
# PHASE_A drives about 0.65 um2 of gate and PHASE_B twice that, with 5 fF of
# wire each. PRECHARGE drives 3.9 um2, mostly its 8 um long arming device.
set_load 0.015 [get_ports PHASE_A]
set_load 0.025 [get_ports PHASE_B]
set_load 0.040 [get_ports PRECHARGE]

# Count port delays from the registers' mean clock arrival
set outside [at_mean_arrival tickd]

# Time the decisions
# VALID resolves at most 4.1 ns after TICK (comparator bench, ss_cold), and
# 10 ns are allowed for it and its level shifter. TICK comes at least 14.5 ns
# before TICKD, so VALID and ABOVE arrive 5 ns before TICKD at the latest.
set_input_delay {*}$outside -max 95 [get_ports {VALID ABOVE}]
# The comparator's latches hold them until the next TICK, at least 76 ns
# after TICKD (TICK leads TICKD by 24 ns at ss_cold), less a 6 ns margin.
set_input_delay {*}$outside -min 70 [get_ports {VALID ABOVE}]

# Time the phases and the precharge
# Every flip must land inside its TICKD pulse, which is 4.9 ns wide at ff_hot
# and wider elsewhere, so 95 ns of the period lie outside the block.
set_output_delay {*}$outside -max 95 [get_ports {PHASE_A PHASE_B PRECHARGE}]
# The drivers and the precharge switch have no hold window of their own.
set_output_delay {*}$outside -min 0 [get_ports {PHASE_A PHASE_B PRECHARGE}]

# Bound the asynchronous inputs
# EN is the reset, and RANGE and CHARGED are slow levels that no TICKD
# launches. Their paths start at the clock edge, and a bound of a tenth of
# the period replaces the clock's window, so every change is taken by the
# second TICKD after it at the latest.
set asynchronous [get_ports {EN RANGE CHARGED}]
set_input_delay {*}$outside 0 $asynchronous
set_max_delay 10 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
