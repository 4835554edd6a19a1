# No-load measurement tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [info script]] .. tools measure.tcl]

# Build decisions every 100 ns with flips 20 ns after each pumping strobe
proc decisions_and_flips {count pumping} {
    set decisions {}
    set flips {}
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * 100e-9}]
        set pumped [expr {$k in $pumping}]
        lappend decisions [list $time 1.8 $pumped]
        if {$pumped} {
            lappend flips [expr {$time + 20e-9}]
        }
    }
    return [list $decisions $flips]
}

# Compare two lists of times to 1 ps
proc same_times {values expected} {
    if {[llength $values] != [llength $expected]} {
        return 0
    }
    foreach value $values reference $expected {
        if {abs($value - $reference) > 1e-12} {
            return 0
        }
    }
    return 1
}

# Settled packets
test settled-packets-bursts {the start-up burst is left out and a burst counts once} -body {
    lassign [decisions_and_flips 40 {2 3 10 20 21 30}] decisions flips
    same_times [measure::settled_packets $decisions $flips 450e-9 100e-9] {1.02e-6 2.02e-6 3.02e-6}
} -result 1

test settled-packets-order {flips in reverse order give the same packets} -body {
    lassign [decisions_and_flips 40 {2 3 10 20 21 30}] decisions flips
    same_times [measure::settled_packets $decisions [lreverse $flips] 450e-9 100e-9] {1.02e-6 2.02e-6 3.02e-6}
} -result 1

test settled-packets-last {a flip after the last whole decision still counts} -body {
    lassign [decisions_and_flips 40 {10 39}] decisions flips
    same_times [measure::settled_packets [lrange $decisions 0 end-1] $flips 450e-9 100e-9] {1.02e-6 3.92e-6}
} -result 1

test settled-packets-never-holds {a pump that never holds after the enable sequence fails} -body {
    lassign [decisions_and_flips 10 {0 1 2 3 4 5 6 7 8 9}] decisions flips
    measure::settled_packets $decisions $flips 450e-9 100e-9
} -returnCodes error -match glob -result {*never skipped a decision*}

# Interval windows
test interval-window-count {the window runs from the first packet to the last} -body {
    measure::interval_window {1e-6 3e-6 6e-6 10e-6} 3
} -result {1e-6 10e-6 3}

test interval-window-short {too few intervals fail with the count} -body {
    measure::interval_window {1e-6 3e-6 6e-6} 3
} -returnCodes error -result {measure: 2 whole packet intervals after the output settled, at least 3 are needed, so the run is too short}

test interval-window-empty {no packet fails} -body {
    measure::interval_window {} 1
} -returnCodes error -match glob -result {measure: 0 whole packet intervals*}

# Interval means
test interval-means-steps {each interval gives its own mean} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {2 2 2 2 6 6 6 6 6}
    lmap value [measure::interval_means $times $values {0 3 6}] {format %.3f $value}
} -result {2.000 5.333}

test interval-means-one-packet {one packet has no interval} -body {
    measure::interval_means {0 1 2} {1 1 1} {1}
} -returnCodes error -match glob -result {*1 packets, at least 2*}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
