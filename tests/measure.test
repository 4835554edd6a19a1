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

test cut-table {a cut keeps every column up to the time} -body {
    set table [measure::cut [measure::read_table [file join $::cases table_good.txt]] 1.5e-9]
    list [measure::column $table time] [measure::column $table v(vout)]
} -result {{0 1e-9} {1.79 1.8}}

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

test trim-falling {a threshold that falls with the code gives a negative smallest step} -body {
    set figures [measure::trim_figures [thresholds 1.800 -0.00793] 1.800]
    list [format %.5f [dict get $figures step_max]] [format %.5f [dict get $figures step_min]]
} -result {-0.00793 -0.00793}

test trim-swapped-taps {two swapped taps give a double step and a falling one} -body {
    set table [thresholds 1.800 0.00793]
    set low [dict get $table -2]
    dict set table -2 [dict get $table -1]
    dict set table -1 $low
    set figures [measure::trim_figures $table 1.800]
    list [format %.5f [dict get $figures step_max]] [format %.5f [dict get $figures step_min]] \
        [format %.5f [dict get $figures span_min]]
} -result {0.01586 -0.00793 0.12292}

# Pump decisions
# A regulator with trip level 1.8 V, a lift of 10 mV a packet and a droop of
# 1 mV a decision, stepped by hand.
proc sawtooth {start count} {
    set decisions {}
    set level $start
    for {set k 0} {$k < $count} {incr k} {
        set pumped [expr {$level < 1.8}]
        lappend decisions [list [expr {$k * 100e-9}] $level $pumped]
        set level [expr {$level - 0.001 + ($pumped ? 0.010 : 0.0)}]
    }
    return $decisions
}

test decisions-flips {a flip between two strobes marks a pump} -body {
    set times {0 4e-7}
    set vout {1.8 1.8004}
    set strobes {0 1e-7 2e-7 3e-7}
    set flips {1.15e-7 3.5e-7}
    lmap decision [measure::decisions $times $vout $strobes $flips] {lrange $decision 1 2}
} -result {{1.8 0} {1.8001 1} {1.8002 0}}

test decisions-short {a single strobe fails} -body {
    measure::decisions {0 1} {1 1} {0.5} {}
} -returnCodes error -match glob -result {*1 strobes*}

test trip-level-bracket {the trip level lies midway between pump and hold} -body {
    set up {{0 1.7995 1} {1 1.7990 1} {2 1.8003 0} {3 1.8010 0}}
    set down [lreverse $up]
    set a [measure::trip_level $up]
    set b [measure::trip_level $down]
    list [format %.5f [dict get $a level]] [format %.5f [dict get $a width]] [format %.5f [dict get $b level]]
} -result {1.79990 0.00080 1.79990}

test trip-level-crossed {a pump above a hold fails} -body {
    measure::trip_level {{0 1.801 1} {1 1.800 0}}
} -returnCodes error -match glob -result {*pump at 1.80100 V lies above a hold at 1.80000 V}

test trip-level-overlap {a small overlap within the comparator's spread is allowed} -body {
    set result [measure::trip_level {{0 1.80047 1} {1 1.80043 0} {2 1.8060 0}} 0.00025]
    list [format %.5f [dict get $result level]] [format %.5f [dict get $result width]] \
        [catch {measure::trip_level {{0 1.8010 1} {1 1.8005 0}} 0.00025}]
} -result {1.80045 -0.00004 1}

test trip-level-one-sided {decisions of one kind fail} -body {
    measure::trip_level {{0 1.79 1} {1 1.78 1}}
} -returnCodes error -match glob -result {*both a pump and a hold*}

test packet-lift-sawtooth {the lift of a packet is found net of the droop} -body {
    format %.5f [measure::packet_lift [sawtooth 1.805 60]]
} -result 0.01000

test packet-lift-settling {a packet still settling at the next strobe is taken whole} -body {
    set decisions {{0 1.8000 0} {1 1.7990 0} {2 1.7980 1} {3 1.8050 0} {4 1.8060 0} {5 1.8050 0} {6 1.8040 0}}
    format %.4f [measure::packet_lift $decisions]
} -result 0.0100

test packet-lift-sign {a packet that lowers the output gives a negative lift} -body {
    format %.4f [measure::packet_lift {{0 1.80 0} {1 1.799 0} {2 1.798 1} {3 1.790 0} {4 1.789 0} {5 1.788 0}}]
} -result -0.0070

test packet-lift-adjacent {packets on two decisions in a row share their lift} -body {
    format %.4f [measure::packet_lift {{0 1.80 0} {1 1.799 0} {2 1.798 1} {3 1.805 1} {4 1.812 0} {5 1.811 0} {6 1.810 0}}]
} -result 0.0080

test packet-lift-run-at-end {a run of packets that reaches the end gives no lift} -body {
    measure::packet_lift {{0 1.80 0} {1 1.799 0} {2 1.798 0} {3 1.797 1} {4 1.800 1}}
} -returnCodes error -match glob -result {*two before the end}

test noload-mean-sawtooth {the mean lies half a lift above the trip level} -body {
    set result [measure::noload_mean [sawtooth 1.815 80] 0]
    list [near [dict get $result mean] 1.805 0.0003] [format %.4f [dict get $result lift]] \
        [expr {[dict get $result width] <= 0.001}]
} -result {1 0.0100 1}

test noload-mean-startup {a burst before the first hold is left out} -body {
    set decisions [concat {{-2 1.70 1} {-1 1.72 1}} [sawtooth 1.805 40]]
    near [dict get [measure::noload_mean $decisions -3] mean] 1.805 0.0003
} -result 1

test noload-mean-enable {holds before the enable settles are left out} -body {
    set decisions [concat {{-3 1.7960 0} {-2 1.7955 0} {-1 1.7950 0}} [sawtooth 1.805 40]]
    list [near [dict get [measure::noload_mean $decisions -0.5] mean] 1.805 0.0003] \
        [catch {measure::noload_mean $decisions -3.5}]
} -result {1 1}

test noload-mean-never-held {a pump that never holds fails} -body {
    measure::noload_mean {{0 1.70 1} {1 1.71 1} {2 1.72 1}} 0
} -returnCodes error -match glob -result {*never skipped*}

# Supply currents with no load
# Decisions every 100 ns, a pump on every sixth. An idle decision draws
# 5 uA from the input and 2 uA from the output's loads. A packet delivers
# 3 pC, two thirds in its own decision and one third in the next, and
# draws 7 pC more from the input. With no load the loads drain one packet
# in 1.5 us, so the input averages 5 uA + 7 pC / 1.5 us.
proc supply_record {} {
    set times {}
    set input {}
    set output {}
    set drain {}
    set decisions {}
    for {set k 0} {$k < 60} {incr k} {
        set start [expr {$k * 100e-9}]
        set phase [expr {$k % 6}]
        lappend decisions [list $start 1.8 [expr {$phase == 1}]]
        set out [expr {$phase == 1 ? 2e-12 : ($phase == 2 ? 1e-12 : 0.0)}]
        foreach offset {0 99.999e-9} {
            lappend times [expr {$start + $offset}]
            lappend input [expr {5e-6 + ($phase == 1 ? 7e-12 / 100e-9 : 0.0)}]
            lappend output [expr {$out / 100e-9}]
            lappend drain 2e-6
        }
    }
    return [list $times [dict create input $input output $output drain $drain] $decisions]
}

test noload-currents {each current is its idle value plus the packet rate times its charge a packet} -body {
    lassign [supply_record] times currents decisions
    set result [measure::noload_currents $times $currents $decisions output drain 0]
    list [near [dict get $result input] [expr {5e-6 + 7e-12 / 1.5e-6}] 0.01] \
        [near [dict get $result rate] [expr {1 / 1.5e-6}] 0.01] \
        [near [dict get $result packet] 3e-12 0.01] \
        [near [dict get $result drain] 2e-6 0.01]
} -result {1 1 1 1}

test noload-currents-swapped {output and drain swapped fail} -body {
    lassign [supply_record] times currents decisions
    measure::noload_currents $times $currents $decisions drain output 0
} -returnCodes error -match glob -result {*delivers * C, which is not positive}

test noload-currents-reversed {a packet that takes charge from the output fails} -body {
    lassign [supply_record] times currents decisions
    dict set currents output [lmap value [dict get $currents output] {expr {-$value}}]
    measure::noload_currents $times $currents $decisions output drain 0
} -returnCodes error -match glob -result {*delivers -3e-12 C, which is not positive}

test noload-currents-missing {a missing current fails} -body {
    lassign [supply_record] times currents decisions
    measure::noload_currents $times $currents $decisions output leakage 0
} -returnCodes error -result {measure: no current 'leakage'}

test packet-charges-crowded {packets too close for an idle decision fail} -body {
    measure::packet_charges {0 1e-6} {1 1} {{0 1.8 1} {1e-7 1.8 0} {2e-7 1.8 1} {3e-7 1.8 0} {4e-7 1.8 1}} 2
} -returnCodes error -match glob -result {*clear of a packet*}

test late-flips {flips long after TICKD, after its fall or before it are late} -body {
    set rises {0 100 200 300}
    set falls {8 108 208 308}
    list [measure::late_flips $rises $falls {1 101.5 150 204.5 -1 309} 3] \
        [measure::late_flips [lreverse $rises] [lreverse $falls] {309 -1 204.5 150 101.5 1} 3]
} -result {4 4}

test late-flips-slow-corner {a slow flip-flop alone is not late} -body {
    measure::late_flips {0 100 200} {13 113 213} {3.4 104.7 203.5} 3
} -result 0

test late-flips-at-fall {flips that all follow the TICKD fall are late} -body {
    measure::late_flips {0 100 200} {5 105 205} {5.5 105.5 205.5} 3
} -result 3

test packets-per-decision-load {pumps in a row that each saw the output low are one packet a decision} -body {
    list [measure::packets_per_decision {{0 1.801 0} {1 1.798 1} {2 1.7995 1} {3 1.802 0} {4 1.800 0}}] \
        [measure::packets_per_decision [sawtooth 1.805 60]]
} -result {1 1}

test packets-per-decision-double {a pump above a holding level adds a packet} -body {
    list [measure::packets_per_decision {{0 1.801 0} {1 1.7995 1} {2 1.803 1} {3 1.806 1} {4 1.809 0} {5 1.800 0}}] \
        [measure::packets_per_decision {{5 1.800 0} {4 1.809 0} {3 1.806 1} {2 1.803 1} {1 1.7995 1} {0 1.801 0}}]
} -result {3 3}

test packets-per-decision-spread {a pump within the spread of a hold is not extra} -body {
    set decisions {{0 1.80463 0} {1 1.80416 1} {2 1.80497 0} {3 1.80467 1} {4 1.80518 0}}
    list [measure::packets_per_decision $decisions 0.00025] [measure::packets_per_decision $decisions]
} -result {1 2}

test packets-per-decision-no-hold {decisions that never hold fail} -body {
    measure::packets_per_decision {{0 1.79 1} {1 1.80 1}}
} -returnCodes error -match glob -result {*no holding decision*}

# Read trim thresholds
test read-thresholds-good {every code reads once, with its threshold} -body {
    set thresholds [measure::read_thresholds [file join $::cases thresholds_good.txt]]
    list [dict size $thresholds] [dict get $thresholds -16] [dict get $thresholds 15]
} -result {32 1.67763 1.92237}

test read-thresholds-twice {a code met twice fails, as from a reused run folder} -body {
    measure::read_thresholds [file join $::cases thresholds_twice.txt]
} -returnCodes error -match glob -result {*gives code -16 twice}

test read-thresholds-garbled {a threshold that is not a number fails} -body {
    measure::read_thresholds [file join $::cases thresholds_garbled.txt]
} -returnCodes error -match glob -result {measure: unreadable threshold line 'threshold -12 1.7o5'*}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
