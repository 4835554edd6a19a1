# Bench measurement tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [info script]] .. tools measure.tcl]

set cases [file join [file dirname [info script]] cases]

# Build a sampled signal
proc sampled {count step generator} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [apply $generator $time]
    }
    return [list $times $values]
}

# Compare within a relative tolerance
proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Read tables
test read-table-good {a clean table reads by column} -body {
    set table [measure::read_table [file join $::cases table_good.txt]]
    list [measure::column $table time] [measure::column $table v(vout)]
} -result {{0 1e-9 2e-9} {1.79 1.8 1.81}}

test read-table-missing {a missing file fails} -body {
    measure::read_table [file join $::cases no_such_table.txt]
} -returnCodes error -match glob -result {measure: no table at *}

test read-table-garbled {a non-numeric value fails} -body {
    measure::read_table [file join $::cases table_garbled.txt]
} -returnCodes error -match glob -result {*non-numeric value 'nan*'}

test read-table-short {a short row fails} -body {
    measure::read_table [file join $::cases table_short.txt]
} -returnCodes error -match glob -result {*line 3 has 1 fields, expected 2}

test read-table-headless {a table without names fails} -body {
    measure::read_table [file join $::cases table_headless.txt]
} -returnCodes error -result [list measure: [file join $::cases table_headless.txt] has no header line]

test column-missing {an absent column fails} -body {
    measure::column [dict create time {0 1}] v(vout)
} -returnCodes error -match glob -result {measure: no column 'v(vout)'*}

# Crossings and means
test crossings-edges {rising and falling edges keep their direction} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test window-mean-ramp {a ramp averages to its midpoint} -body {
    lassign [sampled 101 0.01 {t {expr {2.0 * $t}}}] times values
    measure::window_mean $times $values 0.2 0.6
} -match glob -result {0.8*}

test window-mean-uneven {unequal steps weigh by time} -body {
    # One volt for 9 s, then three volts for 1 s: the mean is 1.2 V, not 2 V.
    near [measure::window_mean {0 9 9.000001 10} {1 1 3 3} 0 10] 1.2 1e-6
} -result 1

test mean-over-packets {a sawtooth averages over whole intervals only} -body {
    # Each interval rises from 1.79 V to 1.81 V, so the mean is 1.80 V.
    # A window with a partial interval would not give that.
    lassign [sampled 1001 0.01 {t {expr {1.79 + 0.02 * ($t - floor($t))}}}] times values
    set packets {1.0 2.0 3.0 4.0}
    near [measure::mean_over_packets $times $values $packets] 1.80 1e-3
} -result 1

test mean-needs-two-packets {one packet gives no interval} -body {
    measure::mean_over_packets {0 1 2} {1 1 1} {1.0}
} -returnCodes error -result {measure: 1 packets after settling, at least 2 are needed}

test packet-times-settle {flips before settling are left out} -body {
    measure::packet_times {0 1 2 3 4 5} {0 1 0 1 0 1} 0.6 2.0
} -result {2.6 3.4 4.6}

test peak-to-peak {peak to peak of a sine is twice its amplitude} -body {
    lassign [sampled 2001 0.001 {t {expr {1.8 + 0.015 * sin(6.283185307 * $t)}}}] times values
    near [measure::peak_to_peak $times $values 0.0 2.0] 0.030 1e-3
} -result 1

# Efficiency
test efficiency-ratio {output over input power} -body {
    measure::efficiency 0.27e-3 0.5e-3
} -result 0.54

test efficiency-swapped {swapped powers read above one} -body {
    expr {[measure::efficiency 0.5e-3 0.27e-3] > 1.0}
} -result 1

test efficiency-no-input {no input power fails} -body {
    measure::efficiency 1e-3 0.0
} -returnCodes error -match glob -result {*not positive}

# Worst cases
test worst-order-one {the worst keeps its sign, large value first} -body {
    measure::worst {-12.5 3.0}
} -result -12.5

test worst-order-two {the worst keeps its sign, large value last} -body {
    measure::worst {3.0 -12.5}
} -result -12.5

test worst-positive {a positive worst in either order} -body {
    list [measure::worst {7.0 -2.0}] [measure::worst {-2.0 7.0}]
} -result {7.0 7.0}

test worst-empty {no values fail} -body {
    measure::worst {}
} -returnCodes error -result {measure: no values to pick a worst from}

test largest-orders {the largest in both orders} -body {
    list [measure::largest {1.91 1.62}] [measure::largest {1.62 1.91}]
} -result {1.91 1.91}

test stress-pairs {the largest voltage across any pair} -body {
    set table [dict create a {1.0 2.4 1.2} b {1.2 1.2 2.5} c {1.2 1.2 1.1}]
    measure::stress $table {{a b} {b c}}
} -result 1.4

test stress-missing-node {a missing node fails} -body {
    measure::stress [dict create a {1.0}] {{a b}}
} -returnCodes error -match glob -result {measure: no column 'b'*}

# Packets per decision
test burst-single {spaced packets count one each} -body {
    measure::longest_burst {1e-7 4e-7 8e-7} 1e-7
} -result 1

test burst-double {two packets on consecutive decisions count two} -body {
    measure::longest_burst {1e-7 4e-7 5e-7 9e-7} 1e-7
} -result 2

test regulating-packets {the start-up burst is left out} -body {
    measure::regulating_packets {1e-7 2e-7 3e-7 8e-7 1.2e-6 1.3e-6} 1e-7
} -result {8e-7 1.2e-6 1.3e-6}

test regulating-packets-never {a pump that never skips fails} -body {
    measure::regulating_packets {1e-7 2e-7 3e-7} 1e-7
} -returnCodes error -match glob -result {*never skipped*}

test burst-starts {bursts after long gaps are listed} -body {
    measure::burst_starts {1e-7 2e-7 3e-7 5e-6 5.1e-6 1.2e-5 1.21e-5 1.9e-5} 1e-7 10
} -result {5e-6 1.2e-5 1.9e-5}

test burst-starts-short-gap {a gap under the bound starts no burst} -body {
    measure::burst_starts {1e-7 1e-6 1.2e-5 1.21e-5 2.4e-5} 1e-7 10
} -result {1.2e-5 2.4e-5}

# Sawtooth at light load
# A start-up packet at 0.1 us lifts the output to 1.81 V. It falls by 1 mV
# each microsecond to the 1.80 V threshold, where a packet lifts it by 10 mV,
# every 10 us from 10.1 us on.
proc sawtooth {stop} {
    set times {}
    set values {}
    for {set step 0} {$step <= $stop * 10} {incr step} {
        set time [expr {$step * 1e-7}]
        if {$time < 1e-7} {
            set value 1.79
        } else {
            set since [expr {fmod($time - 1e-7, 1e-5)}]
            set value [expr {1.81 - 1e3 * $since}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test settled-window-two {two settled bursts bound the window} -body {
    lassign [sawtooth 25] times values
    set window [measure::settled_window $times $values {1e-7 1.01e-5 2.01e-5} 1e-7 10]
    format "%.2f %.2f" {*}[lmap time $window {expr {$time * 1e6}}]
} -result {10.10 20.10}

test settled-window-one {one settled burst gives a level-matched window} -body {
    lassign [sawtooth 16] times values
    set window [measure::settled_window $times $values {1e-7 1.01e-5} 1e-7 10]
    format "%.2f %.2f" {*}[lmap time $window {expr {$time * 1e6}}]
} -result {6.00 16.00}

test settled-window-one-mean {the level-matched window gives the sawtooth mean} -body {
    lassign [sawtooth 16] times values
    set window [measure::settled_window $times $values {1e-7 1.01e-5} 1e-7 10]
    set mean [measure::window_mean $times $values {*}$window]
    expr {abs($mean - 1.805) < 3e-4}
} -result 1

test settled-window-none {no settled burst fails} -body {
    lassign [sawtooth 9] times values
    measure::settled_window $times $values {1e-7} 1e-7 10
} -returnCodes error -match glob -result {*no burst*}

test settled-window-no-level {an output that never fell through its final value fails} -body {
    measure::settled_window {0 1e-6 2e-6 3e-6 5e-6} {1.79 1.80 1.80 1.81 1.85} {1e-7 3e-6} 1e-7 10
} -returnCodes error -match glob -result {*never fell*}

test settled-window-end-in-burst {a record that ends just after a packet fails} -body {
    lassign [sawtooth 10.3] times values
    measure::settled_window $times $values {1e-7 1.01e-5} 1e-7 10
} -returnCodes error -match glob -result {*ends within*}

# Trim
proc thresholds {centre step {bump_code 99} {bump 0.0}} {
    set result [dict create]
    for {set code -16} {$code < 16} {incr code} {
        set value [expr {$centre + ($code + 0.5) * $step}]
        if {$code >= $bump_code} {set value [expr {$value + $bump}]}
        dict set result $code $value
    }
    return $result
}

test trim-ideal {an ideal trim gives its step and span} -body {
    set figures [measure::trim_figures [thresholds 1.800 0.00793] 1.800]
    list [format %.5f [dict get $figures step_max]] [format %.5f [dict get $figures span_min]] \
        [format %.5f [dict get $figures centre_error]]
} -result {0.00793 0.12292 0.00000}

test trim-shifted {a shifted centre narrows one span} -body {
    set figures [measure::trim_figures [thresholds 1.802 0.00793] 1.800]
    list [format %.6f [dict get $figures span_min]] [format %.6f [dict get $figures centre_error]]
} -result {0.120915 0.002000}

test trim-large-step {one large step is the largest} -body {
    set figures [measure::trim_figures [thresholds 1.800 0.00793 3 0.0005] 1.800]
    format %.5f [dict get $figures step_max]
} -result 0.00843

test trim-missing-code {a missing code fails} -body {
    set table [thresholds 1.800 0.00793]
    dict unset table 7
    measure::trim_figures $table 1.800
} -returnCodes error -result {measure: 31 trim codes, expected 32}

test trim-falling {a threshold that falls with the code fails} -body {
    measure::trim_figures [thresholds 1.800 -0.00793] 1.800
} -returnCodes error -match glob -result {*threshold falls*}

test trim-code-low {a low output takes a positive code} -body {
    measure::trim_code 1.7762 1.800 0.00793
} -result 3

test trim-code-high {a high output takes a negative code} -body {
    measure::trim_code 1.8238 1.800 0.00793
} -result -3

test trim-code-clamped {codes stop at the ends of the range} -body {
    list [measure::trim_code 1.5 1.800 0.00793] [measure::trim_code 2.1 1.800 0.00793]
} -result {15 -16}

test trim-code-bad-step {a step that is not positive fails} -body {
    measure::trim_code 1.8 1.8 0.0
} -returnCodes error -match glob -result {*not positive}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
