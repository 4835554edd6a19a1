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

# Latched state of the flying nodes
test latched-charged {a charged start puts node 1 at VIN and node 2 at the output} -body {
    bench::latched_state 1.2 1.80
} -result {.ic v(xdut.xpump.flya1) = 1.2 v(xdut.xpump.flya2) = 1.80 v(xdut.xpump.flyb1) = 1.2 v(xdut.xpump.flyb2) = 1.80}

test latched-discharged {a start below VIN gives no latched state} -body {
    bench::latched_state 1.1 0
} -result {}

# Mismatch of a run
test mismatch-sample {a sample's header draws mismatch} -body {
    set env(SIGNOFF_HEADER) [file join $cases header_sample.spice]
    bench::mismatch
} -result 1

test mismatch-nominal {a nominal header draws none} -body {
    set env(SIGNOFF_HEADER) [file join $cases header_nominal.spice]
    bench::mismatch
} -result 0

# Event timing of ctrl
test events-no-timing {a condition with no event timing fails} -setup {
    set env(SIGNOFF_PROCESS) nokit
    set env(SIGNOFF_TEMP) 27
    set env(SIGNOFF_DIR) [makeDirectory events]
} -body {
    bench::events_top 1.2 27
} -returnCodes error -match glob -result {*no event timing for ctrl at nokit 1.20 27*}

test events-top {the copy of the top level names the event model with its timing} -setup {
    set env(SIGNOFF_PROCESS) tt
    set env(SIGNOFF_TEMP) 27
    set env(SIGNOFF_DIR) [makeDirectory events]
} -body {
    set channel [open [bench::events_top 1.2 27.0] r]
    set text [read $channel]
    close $channel
    list [regexp -line {^xctrl .* mosdub_ctrl_events vdd=1.2 .*rise_delay_PHASE_A=[0-9.]+n} $text] \
        [regexp -line { mosdub_ctrl$} $text]
} -result {1 0}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
