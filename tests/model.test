# Real-number model tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [info script]] .. tools model.tcl]

set folder [file join [file dirname [info script]] .. build model_test]
file mkdir $folder

# Ideal pump
# Switches of 1 ohm and no parasitics, so a held output draws
# f C (2 VIN - VOUT) with f the 10 MHz flip rate and C the flying
# capacitance a side: 1e7 * 80 pF * (2.2 V - 1.84 V) = 288 uA.
set ideal {PMOS_A_OHM 1.0 NMOS_A_OHM 1.0 PMOS_B_OHM 1.0 NMOS_B_OHM 1.0
    FLY_A_F 16e-12 FLY_B_F 64e-12 TOP_RATIO 0.0 BOTTOM_RATIO 0.0 OFFSET_V 0.0}
set headroom {vin 1.1 vref 1.0 load 0 vstart 1.84 settle_us 2 window_us 10}

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# The window holds 100 or 101 flips, so the current may read up to 1% high.
test ideal-headroom {the ideal pump gives f C (2 VIN - VOUT)} -body {
    near [dict get [model::run $ideal headroom $headroom $folder] current_ua] 288.0 0.01
} -result 1

test doubled-capacitor {doubling segment B's capacitor moves the current to 1e7 * 144 pF * 0.36 V} -body {
    near [dict get [model::run [dict replace $ideal FLY_B_F 128e-12] headroom $headroom $folder] current_ua] 518.4 0.01
} -result 1

# Top-plate and bottom-plate parasitics
# With a top-plate ratio r, a rising plate lifts its node by VIN / (1 + r),
# and the node then gives q = C (VIN (2 + r) - (1 + r) VOUT) a flip, so
# 1e7 * 80 pF * 0.286 V = 228.8 uA. The input pays q / (1 + r) through the
# rising plate, r C VIN / (1 + r) at its edge, q for the recharge, and
# b C VIN for the bottom plate. With r = 0.1 and b = 0.1 that is
# 1e7 * (20.80 + 8.00 + 22.88 + 8.80) pC = 604.8 uA.
test top-plate-headroom {a top-plate ratio of 0.1 gives f C (VIN (2 + r) - (1 + r) VOUT)} -body {
    near [dict get [model::run [dict replace $ideal TOP_RATIO 0.1] headroom $headroom $folder] current_ua] 228.8 0.01
} -result 1

test parasitic-input {the input pays for both parasitics} -body {
    set figures [model::run [dict replace $ideal TOP_RATIO 0.1 BOTTOM_RATIO 0.1] headroom $headroom $folder]
    near [dict get $figures input_ua] 604.8 0.01
} -result 1

test ideal-input {the ideal pump draws twice its output current} -body {
    set figures [model::run $ideal headroom $headroom $folder]
    near [dict get $figures input_ua] [expr {2.0 * [dict get $figures current_ua]}] 0.005
} -result 1

test switch-resistance {a switch resistance of a flying capacitor's time constant cuts the current} -body {
    set slow [dict replace $ideal PMOS_A_OHM 3000.0 PMOS_B_OHM 750.0]
    expr {[dict get [model::run $slow headroom $headroom $folder] current_ua] < 280.0}
} -result 1

# Efficiency of the ideal pump
# A doubler can reach VOUT / (2 VIN) at best, 1.806 / 2.4 = 75.2%, less the
# 1 uA of the divider against 150 uA.
test ideal-efficiency {the ideal pump reaches VOUT / 2 VIN less the divider} -body {
    set figures [model::run $ideal steady {vin 1.2 load 150e-6 window_us 40} $folder]
    set efficiency [dict get $figures efficiency_pct]
    expr {$efficiency > 74.0 && $efficiency < 75.3}
} -result 1

test bottom-plate-loss {a bottom-plate ratio of 10% costs efficiency} -body {
    set lossy [model::run [dict replace $ideal BOTTOM_RATIO 0.1] steady {vin 1.2 load 150e-6 window_us 40} $folder]
    set clean [model::run $ideal steady {vin 1.2 load 150e-6 window_us 40} $folder]
    expr {[dict get $clean efficiency_pct] - [dict get $lossy efficiency_pct] > 3.0}
} -result 1

# The divider multiplies the offset by 3.007. The mean moves by a little
# more, because the packets that reach the new level are not the same.
test offset-moves-output {a comparator offset of 10 mV lifts the output by 30 mV} -body {
    set base [model::run $ideal steady {vin 1.2 load 150e-6 window_us 20} $folder]
    set shifted [model::run [dict replace $ideal OFFSET_V 0.01] steady {vin 1.2 load 150e-6 window_us 20} $folder]
    near [expr {1e3 * ([dict get $shifted mean_v] - [dict get $base mean_v])}] 30.1 0.05
} -result 1

# Failures
test unknown-case {an unknown case fails} -body {
    model::run $ideal sideways {} $folder
} -returnCodes error -match glob -result {model: the sideways case failed*unknown case sideways*}

test missing-parameter {a parameter that the model does not have fails} -body {
    model::run [dict replace $ideal SWITCH_OHM 1.0] steady {} $folder
} -returnCodes error -match glob -result {model: iverilog failed*}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
