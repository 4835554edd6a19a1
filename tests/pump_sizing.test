# Doubler sizing model tests

package require tcltest 2
namespace import ::tcltest::*
configure -verbose {start pass error}

set tool [file join [file dirname [file normalize [info script]]] .. tools pump_sizing.tcl]
source $tool

# Base design point
set base {vin 1.2 iload 150e-6 fclk 5e6 cfly 80e-12 cpar 2.4e-12 cbottom 1.6e-12 cout 4.7e-9}

# Compare within a relative tolerance
proc near {got expected {tolerance 1e-9}} {
    expr {abs($got - $expected) <= $tolerance * abs($expected)}
}

proc output {parameters name} {
    dict get [pump_sizing::evaluate {*}$parameters] $name
}

proc with {parameters args} {
    foreach {name value} $args {
        dict set parameters $name $value
    }
    return $parameters
}

# Ideal lossless pump
test ideal-1 {ideal pump gives 2 vin - iload / (fclk C), design point} -body {
    set vout [output {vin 1.2 iload 150e-6 fclk 5e6 cfly 80e-12 cpar 0 cbottom 0 cout 4.7e-9} vout]
    list $vout [near $vout [expr {2 * 1.2 - 150e-6 / (5e6 * 2 * 80e-12)}]]
} -match glob -result {* 1}

test ideal-2 {ideal pump gives 2 vin - iload / (fclk C), second point} -body {
    set vout [output {vin 1.35 iload 40e-6 fclk 2e6 cfly 30e-12 cpar 0 cbottom 0 cout 1e-9} vout]
    list $vout [near $vout [expr {2 * 1.35 - 40e-6 / (2e6 * 2 * 30e-12)}]]
} -match glob -result {* 1}

test ideal-3 {factor of 2 in C or fclk is caught} -body {
    set vout [output {vin 1.2 iload 150e-6 fclk 5e6 cfly 80e-12 cpar 0 cbottom 0 cout 4.7e-9} vout]
    list [near $vout [expr {2 * 1.2 - 150e-6 / (5e6 * 80e-12)}]] \
        [near $vout [expr {2 * 1.2 - 150e-6 / (2 * 5e6 * 2 * 80e-12)}]]
} -result {0 0}

test ideal-4 {ideal pump efficiency is vout / (2 vin)} -body {
    set result [pump_sizing::evaluate vin 1.35 iload 40e-6 fclk 2e6 cfly 30e-12 cpar 0 cbottom 0 cout 1e-9]
    near [dict get $result efficiency] [expr {[dict get $result vout] / 2.7}]
} -result 1

test ideal-5 {ideal ripple is one packet on cout} -body {
    near [output {vin 1.2 iload 150e-6 fclk 5e6 cfly 80e-12 cpar 0 cbottom 0 cout 4.7e-9} ripple] \
        [expr {150e-6 / (2 * 5e6 * 4.7e-9)}]
} -result 1

# Direction of each capacitance
test capacitance-1 {doubling cfly raises vout} -body {
    expr {[output [with $base cfly 160e-12] vout] > [output $base vout]}
} -result 1

test capacitance-2 {doubling cpar lowers vout and efficiency} -body {
    list [expr {[output [with $base cpar 4.8e-12] vout] < [output $base vout]}] \
        [expr {[output [with $base cpar 4.8e-12] efficiency] < [output $base efficiency]}]
} -result {1 1}

test capacitance-3 {doubling cbottom lowers efficiency} -body {
    expr {[output [with $base cbottom 3.2e-12] efficiency] < [output $base efficiency]}
} -result 1

test capacitance-4 {doubling cout halves the ripple} -body {
    near [output [with $base cout 9.4e-9] ripple] [expr {[output $base ripple] / 2}]
} -result 1

# Switch resistance and loss balance
test switch-1 {a load beyond the pump fails} -body {
    output [with $base rsw 1e6 rnmos 2e6] vout
} -match glob -returnCodes error -result {*more than the pump can supply*}

test switch-2 {slow switches tend to an output resistance of rp + rn} -body {
    set parameters {vin 1.2 iload 1e-9 fclk 5e6 cfly 80e-12 cpar 0 cbottom 0 cout 4.7e-9 rsw 1e6 rnmos 2e6}
    near [output $parameters vout] [expr {2 * 1.2 - 1e-9 * 3e6}] 1e-3
} -result 1

test switch-3 {losses add up to input less output power} -body {
    set result [pump_sizing::evaluate {*}[with $base rsw 400 rnmos 100 cdrv 1e-12 iquiescent 3e-6]]
    set losses 0
    foreach name {loss_top loss_bottom loss_driver loss_sharing loss_conduction loss_quiescent} {
        set losses [expr {$losses + [dict get $result $name]}]
    }
    near $losses [expr {[dict get $result input_power] - [dict get $result output_power]}]
} -result 1

test switch-4 {optimum width beats half and twice its width} -body {
    set parameters [with $base vreg 1.8 ron_per_um 9630 cpar_per_um 1.8e-15 rnmos 30]
    set width [output $parameters wpmos_optimum]
    set best [output [with $parameters wpmos $width] regulated_efficiency]
    list [expr {$best > [output [with $parameters wpmos [expr {$width / 2}]] regulated_efficiency]}] \
        [expr {$best > [output [with $parameters wpmos [expr {$width * 2}]] regulated_efficiency]}]
} -result {1 1}

test regulated-1 {regulated flips deliver the load current} -body {
    set result [pump_sizing::evaluate {*}[with $base vreg 1.8]]
    near [expr {[dict get $result regulated_flip_rate] * [dict get $result regulated_packet]}] 150e-6
} -result 1

test regulated-2 {no regulation above the free-running output} -body {
    output [with $base vreg 2.3] regulates
} -result 0

# Bad parameters
test input-1 {missing parameter is named} -body {
    pump_sizing::evaluate vin 1.2 iload 150e-6 fclk 5e6 cpar 2.4e-12 cbottom 1.6e-12 cout 4.7e-9
} -returnCodes error -result {pump_sizing: missing parameter cfly}

test input-2 {non-numeric value is named} -body {
    pump_sizing::evaluate {*}[with $base cfly 80pF]
} -returnCodes error -result {pump_sizing: parameter cfly must be a finite number, got '80pF'}

test input-3 {negative value is named} -body {
    pump_sizing::evaluate {*}[with $base cbottom -1.6e-12]
} -returnCodes error -result {pump_sizing: parameter cbottom must not be negative, got -1.6e-12}

test input-4 {zero frequency is refused} -body {
    pump_sizing::evaluate {*}[with $base fclk 0]
} -returnCodes error -result {pump_sizing: parameter fclk must be positive, got 0.0}

test input-5 {unknown parameter is named} -body {
    pump_sizing::evaluate {*}[with $base cfy 80e-12]
} -returnCodes error -result {pump_sizing: unknown parameter cfy}

test input-6 {infinite value is refused} -body {
    pump_sizing::evaluate {*}[with $base iload Inf]
} -returnCodes error -result {pump_sizing: parameter iload must be a finite number, got 'Inf'}

# Command line
test command-1 {command line prints name = value lines} -body {
    set text [exec [info nameofexecutable] $tool {*}$base]
    regexp -line {^vout = ([0-9.]+)$} $text -> vout
    near $vout [output $base vout] 1e-5
} -result 1

test command-2 {command line fails on a missing parameter} -body {
    list [catch {exec [info nameofexecutable] $tool vin 1.2} message] $message
} -result {1 {pump_sizing: missing parameter iload}}

# Print the design point
foreach share {0.02 0.05} {
    set parameters [with $base cpar [expr {$share * 80e-12}] vreg 1.8 \
        ron_per_um 9630 cpar_per_um 1.8e-15 rnmos 30 cdrv 0]
    set width [output $parameters wpmos_optimum]
    puts "pump_sizing.test: design point, top parasitic [expr {round($share * 100)}]% of cfly, PMOS [format %.1f $width] um"
    puts [pump_sizing::report [pump_sizing::evaluate {*}[with $parameters wpmos $width]]]
}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
