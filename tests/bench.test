# Command bench library tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [info script]] .. benches bench.tcl]

set cases [file join [file dirname [info script]] cases]

# Read a whole file
proc slurp {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Mismatch witness
test witness-read {the witness is the tap device's shift less the reference device's} -body {
    format %.6f [bench::witness_from_log [slurp witness_good.log]]
} -result -0.003313

test witness-missing {a log without both devices fails} -body {
    bench::witness_from_log [slurp witness_missing.log]
} -returnCodes error -match glob -result {*no mismatch witness for the ref input device}

test witness-garbled {a witness that is not a number fails} -body {
    bench::witness_from_log [string map {1.074896e-02 1.07x4896e-02} [slurp witness_good.log]]
} -returnCodes error -match glob -result {*no mismatch witness for the ref input device}

test same-mismatch-equal {runs of one sample with one witness pass} -body {
    format %.4f [expr {1e3 * [bench::same_mismatch {trim_code0 -0.003313 regulation_high_full -0.003313}]}]
} -result -3.3130

test same-mismatch-differ {a run that drew another mismatch fails, in either order} -body {
    list [catch {bench::same_mismatch {trim_code0 -0.003313 regulation_low_full 0.001200}}] \
        [catch {bench::same_mismatch {regulation_low_full 0.001200 trim_code0 -0.003313}}]
} -result {1 1}

# Trim sources
test trim-sources {a code sets its bits in two's complement} -body {
    list [regexp -all {rtrim\d vin} [bench::trim_sources -1]] [regexp -all {rtrim\d vin} [bench::trim_sources 3]] \
        [regexp -all {rtrim\d trim\d 0} [bench::trim_sources 3]]
} -result {5 2 3}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
