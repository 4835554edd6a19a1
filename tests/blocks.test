# Model block-run tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [info script]] .. tools blocks.tcl]

set cases [file join [file dirname [info script]] cases]

# Read a case file
proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set pump [blocks::elements [read_case pump_extracted.spice] mosdub_pump]

# Read the subcircuit
test elements-count {every element of the subcircuit is read, continuation joined} -body {
    list [llength $pump] [dict get [lindex $pump 4] parameters]
} -result {13 {ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35}}

test elements-missing {a missing subcircuit fails} -body {
    blocks::elements [read_case pump_extracted.spice] mosdub_core
} -returnCodes error -result {blocks: no subcircuit mosdub_core in the netlist}

test elements-unknown-kind {an element of an unknown kind fails} -body {
    blocks::elements [read_case pump_resistor.spice] mosdub_pump
} -returnCodes error -result {blocks: element R1 of an unknown kind}

# Find the switches
test switches-either-order {output switches are found with drain and source in either order} -body {
    lmap item [blocks::switches $pump pfet flya1 flya2 vout] {dict get $item name}
} -result {X14 X40}

test switches-not-well {the n-well switch, gated by VOUT, is not an output switch} -body {
    expr {"X31" in [lmap item [blocks::switches $pump pfet flya1 flya2 vout] {dict get $item name}]}
} -result 0

test switches-recharge {recharge switches of segment A} -body {
    lmap item [blocks::switches $pump nfet flya1 flya2 vin] {dict get $item name}
} -result {X1 X9}

test switches-swapped-partner {a switch gated by the wrong node is not found} -body {
    blocks::switches $pump nfet flyb1 flya2 vin
} -returnCodes error -match glob -result {blocks: no nfet between flyb1 and vin*}

test touching-node {every element on a flying node} -body {
    lmap item [blocks::touching $pump flya1] {dict get $item name}
} -result {X1 X9 X14 X31 X40 X64 Cw6 Cw23}

# Rename the nets of a copy
test line-renamed {nets are renamed, ground kept and the rest held} -body {
    blocks::line [lindex $pump 2] pa [dict create flya1 pa_node flya2 pa_gate vout pa_out] pa_node
} -result {Xpa_X14 pa_out pa_gate pa_node pa_node sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.35}

test line-capacitor {a capacitor to ground keeps its value} -body {
    blocks::line [lindex $pump 9] ba [dict create platea1 ba_plate] ba_held
} -result {Cba_Cw0 0 ba_plate 1.2949e-13}

# Deck lines
test resistance-bias {the switches are read at the middle of a transfer} -body {
    set lines [blocks::resistance_lines $pump a 1.2 1.8]
    lsearch -all -inline -glob $lines v*
} -result {{vpa_out pa_out 0 1.8} {vpa_node pa_node 0 2.0} {vpa_gate pa_gate 0 1.0} {vna_in na_in 0 1.2} {vna_node na_node 0 1.0} {vna_gate na_gate 0 2.0}}

# Read the figures
test read-values {figures are read by name} -body {
    blocks::read_values "pmos_a_ohm = 1475.9\nnmos_a_ohm = 654.6\n" {nmos_a_ohm pmos_a_ohm}
} -result {nmos_a_ohm 654.6 pmos_a_ohm 1475.9}

test read-values-missing {a missing figure fails} -body {
    blocks::read_values "pmos_a_ohm = 1475.9\n" {pmos_a_ohm nmos_a_ohm}
} -returnCodes error -result {blocks: the log gives no number for nmos_a_ohm}

test read-values-nan {a figure that is not a number fails} -body {
    blocks::read_values "pmos_a_ohm = nan\n" {pmos_a_ohm}
} -returnCodes error -result {blocks: the log gives no number for pmos_a_ohm}

test read-values-hexadecimal {a hexadecimal figure fails} -body {
    blocks::read_values "pmos_a_ohm = 0x5C4\n" {pmos_a_ohm}
} -returnCodes error -result {blocks: the log gives no number for pmos_a_ohm}

# Control lines
# The resistance is half the swing over the current, and a capacitance is
# the imaginary current over 2 pi f at 1 MHz.
test control-resistance {the resistance divides half the swing by the node's current} -body {
    lrange [blocks::resistance_control a] 0 2
} -result {op {let pmos_a_ohm = 0.2 / abs(i(vpa_node))} {let nmos_a_ohm = 0.2 / abs(i(vna_node))}}

test control-capacitance {a capacitance is the imaginary current over 2 pi f} -body {
    lsearch -inline -glob [blocks::control_lines a] {let fly_a_f*}
} -result {let fly_a_f = abs(imag(i(vta_plate))) / (2 * pi * 1meg)}

test control-frequency {the AC run is at the 1 MHz of the capacitance lines} -body {
    lsearch -inline -glob [blocks::control_lines a] {ac *}
} -result {ac lin 1 1meg 1meg}

# Parameters
# Segment A has 16 pF with 0.2 pF on its node and 0.1 pF on its plate,
# segment B 64 pF with 1.0 pF and 0.6 pF. The ratios weight them by their
# flying capacitance: 1.2/80 and 0.7/80.
set figures {pmos_a_ohm 1500 nmos_a_ohm 600 pmos_b_ohm 375 nmos_b_ohm 150
    node_a_f 16.2e-12 fly_a_f 16e-12 plate_a_f 16.1e-12 back_a_f 16e-12
    node_b_f 65e-12 fly_b_f 64e-12 plate_b_f 64.6e-12 back_b_f 64e-12}

test parameters-ratios {the ratios are the parasitics over the flying capacitance} -body {
    set parameters [blocks::parameters $figures]
    list [format %.5f [dict get $parameters TOP_RATIO]] [format %.5f [dict get $parameters BOTTOM_RATIO]]
} -result {0.01500 0.00875}

test parameters-no-capacitor {a segment without flying capacitance fails} -body {
    blocks::parameters [dict replace $figures fly_b_f 0.0]
} -returnCodes error -result {blocks: segment b has no flying capacitance}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
