# Output spectrum tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [info script]] .. tools spectrum.tcl]

set cases [file join [file dirname [info script]] cases]

# Build a sum of tones on a 1.8 V level
# tones is a list of frequency and amplitude pairs.
proc tones_on_level {count step tones} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set i 0} {$i < $count} {incr i} {
        set value 1.8
        foreach {frequency amplitude} $tones {
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $frequency * $i * $step)}]
        }
        lappend samples $value
    }
    return $samples
}

# Amplitude of the bin nearest a frequency
proc at {pairs frequency} {
    set best ""
    set distance 1e99
    foreach {f a} $pairs {
        if {abs($f - $frequency) < $distance} {
            set distance [expr {abs($f - $frequency)}]
            set best $a
        }
    }
    return $best
}

# Read samples
test read-garbled {a line that is not a number fails} -body {
    spectrum::read_samples [file join $::cases samples_garbled.txt]
} -returnCodes error -match glob -result {*line 3 * is not a number: '1.80x3'}

test read-hexadecimal {a hexadecimal line fails, though Tcl reads it as a number} -body {
    spectrum::read_samples [file join $::cases samples_hexadecimal.txt]
} -returnCodes error -match glob -result {*line 2 * is not a number: '0x10'}

test read-short {a record too short for a spectrum fails} -body {
    spectrum::read_samples [file join $::cases samples_short.txt]
} -returnCodes error -match glob -result {*3 samples, too few*}

test read-missing {a missing file fails} -body {
    spectrum::read_samples [file join $::cases no_such_samples.txt]
} -returnCodes error -match glob -result {spectrum: no samples at *}

# Amplitudes
# 1024 samples 20 ns apart give bins 48.83 kHz apart. The tones sit on
# bins 64 (3.125 MHz) and 20 (976.6 kHz), and 6.25 MHz at a 10 ns step
# falls on bin 64 too.
test tone-amplitude {a 2 mV tone on a bin reads 2 mV at its frequency} -body {
    set pairs [spectrum::amplitudes [tones_on_level 1024 20e-9 {3.125e6 2e-3}] 20e-9]
    format %.4f [expr {1e3 * [at $pairs 3.125e6]}]
} -result 2.0000

test tone-level-removed {the 1.8 V level does not appear at 0 Hz} -body {
    set pairs [spectrum::amplitudes [tones_on_level 1024 20e-9 {3.125e6 2e-3}] 20e-9]
    expr {[lindex $pairs 1] < 1e-9}
} -result 1

test two-tones-ordered {the larger of two tones comes first, each at its own amplitude} -body {
    set pairs [spectrum::amplitudes [tones_on_level 1024 20e-9 {976.5625e3 0.5e-3 3.125e6 4e-3}] 20e-9]
    lmap value [spectrum::tones $pairs 2] {format %.4g $value}
} -result {3.125e+06 0.004 9.766e+05 0.0005}

test two-tones-other-order {the order of the tones given does not matter} -body {
    set pairs [spectrum::amplitudes [tones_on_level 1024 20e-9 {3.125e6 0.5e-3 976.5625e3 4e-3}] 20e-9]
    lmap value [spectrum::tones $pairs 2] {format %.4g $value}
} -result {9.766e+05 0.004 3.125e+06 0.0005}

test frequency-scale {halving the sample step doubles the frequency of a bin} -body {
    set pairs [spectrum::amplitudes [tones_on_level 1024 10e-9 {6.25e6 1e-3}] 10e-9]
    lmap value [spectrum::tones $pairs 1] {format %.4g $value}
} -result {6.25e+06 0.001}

test bad-step {a sample step of zero fails} -body {
    spectrum::amplitudes [tones_on_level 64 20e-9 {}] 0
} -returnCodes error -match glob -result {*not positive}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
