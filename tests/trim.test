# Trim script tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

set tool [file join [file dirname [file normalize [info script]]] .. tools trim.tcl]
source $tool

# Run the script on the command line
# Returns its exit status, standard output and standard error.
proc command {args} {
    lassign [chan pipe] reader writer
    set status 0
    if {[catch {exec [info nameofexecutable] $::tool {*}$args 2>@ $writer} output options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {
            close $writer
            close $reader
            error "trim.test: the script did not run: $output"
        }
        set status $code
        set output [string map {"child process exited abnormally" ""} $output]
    }
    close $writer
    set errors [read $reader]
    close $reader
    return [list $status [string trim $output] [string trim $errors]]
}

# One code is 0.6 / 76 V, 7.895 mV. A step twice or half as large, or a
# swapped sign, gives a different code for every value below but the centre.

# Map errors of both signs
test low-output {a low output takes a positive code} -body {
    trim::code 1.7762
} -result 3 -errorOutput {}

test high-output {a high output takes a negative code} -body {
    trim::code 1.8238
} -result -3 -errorOutput {}

test far-low-output {a far low output takes a large code} -body {
    trim::code 1.7000
} -result 13 -errorOutput {}

test small-high-error {half a step up rounds to code -1} -body {
    list [trim::code 1.8039] [trim::code 1.8040]
} -result {0 -1} -errorOutput {}

test centre {the target takes code 0} -body {
    trim::code 1.800
} -result 0 -errorOutput {}

# Map the ends of the span
test span-top-code {an output 15 steps low takes code 15 with no warning} -body {
    list [trim::code 1.6816] [trim::code 1.6777]
} -result {15 15} -errorOutput {}

test span-bottom-code {an output 16 steps high takes code -16 with no warning} -body {
    list [trim::code 1.9263] [trim::code 1.9302]
} -result {-16 -16} -errorOutput {}

# Clamp beyond the span
test beyond-low {an output below the span is clamped to 15 with a warning} -body {
    trim::code 1.6500
} -result 15 -errorOutput "trim: warning, output 1.6500 V lies 27.63 mV below the span, code clamped to 15\n"

test beyond-high {an output above the span is clamped to -16 with a warning} -body {
    trim::code 1.9500
} -result -16 -errorOutput "trim: warning, output 1.9500 V lies 19.74 mV above the span, code clamped to -16\n"

test beyond-low-edge {an output just below the span warns} -body {
    trim::code 1.6776
} -result 15 -errorOutput "trim: warning, output 1.6776 V lies 0.03 mV below the span, code clamped to 15\n"

# Reject a part that no code brings within the trimmed window
# Code 15 lifts the output by 118.42 mV and code -16 lowers it by
# 126.32 mV, so the window of 40 mV ends at 1.64158 V and 1.96632 V.
test window-low-edge {an output whose clamped code just meets the window warns} -body {
    trim::code 1.6420
} -result 15 -errorOutput "trim: warning, output 1.6420 V lies 35.63 mV below the span, code clamped to 15\n"

test window-low-beyond {an output that code 15 leaves below the window fails} -body {
    trim::code 1.6415
} -returnCodes error -result {trim: output 1.6415 V lies 36.13 mV below the span, and code 15 leaves it at 1.7599 V, beyond the 40 mV trimmed window}

test window-high-edge {an output whose clamped code just meets the window warns} -body {
    trim::code 1.9663
} -result -16 -errorOutput "trim: warning, output 1.9663 V lies 36.04 mV above the span, code clamped to -16\n"

test window-high-beyond {an output that code -16 leaves above the window fails} -body {
    trim::code 1.9664
} -returnCodes error -result {trim: output 1.9664 V lies 36.14 mV above the span, and code -16 leaves it at 1.8401 V, beyond the 40 mV trimmed window}

test window-dead-part {a dead part at 1.2 V fails} -body {
    trim::code 1.2
} -returnCodes error -result {trim: output 1.2 V lies 477.63 mV below the span, and code 15 leaves it at 1.3184 V, beyond the 40 mV trimmed window}

# Reject garbled or missing input
foreach {name value message} {
    word abc {trim: output 'abc' is not a number}
    unit 1.8V {trim: output '1.8V' is not a number}
    empty {} {trim: no output given}
    blank {  } {trim: no output given}
    words {1.8 1.9} {trim: output '1.8 1.9' is several words, expected one number}
    nan NaN {trim: output 'NaN' is not a number}
    inf Inf {trim: output 'Inf' is not a number}
    hexadecimal 0x1 {trim: output '0x1' is not a number}
    negative -1.8 {trim: output -1.8 V lies outside 1.1 V to 2.8 V}
    zero 0 {trim: output 0 V lies outside 1.1 V to 2.8 V}
    absurd 5 {trim: output 5 V lies outside 1.1 V to 2.8 V}
    millivolts 1800 {trim: output 1800 V lies outside 1.1 V to 2.8 V}
} {
    test garbled-$name "output '$value' fails" -body {
        trim::code $value
    } -returnCodes error -result $message
}

# Run the command line
test command-low {the command prints a positive code for a low output} -body {
    command 1.7934
} -result {0 1 {}}

test command-high {the command prints a negative code for a high output} -body {
    command 1.8238
} -result {0 -3 {}}

test command-centre {the command prints code 0 at the target} -body {
    command 1.800
} -result {0 0 {}}

test command-span-ends {the command prints both end codes with no warning} -body {
    list [command 1.6816] [command 1.9263]
} -result {{0 15 {}} {0 -16 {}}}

test command-beyond {the command clamps beyond the span and warns} -body {
    list [command 1.6500] [command 1.9500]
} -result [list \
    {0 15 {trim: warning, output 1.6500 V lies 27.63 mV below the span, code clamped to 15}} \
    {0 -16 {trim: warning, output 1.9500 V lies 19.74 mV above the span, code clamped to -16}}]

test command-dead-part {the command fails on a dead part and prints no code} -body {
    command 1.2
} -result {1 {} {trim: output 1.2 V lies 477.63 mV below the span, and code 15 leaves it at 1.3184 V, beyond the 40 mV trimmed window}}

test command-beyond-window {the command fails on both sides beyond the window} -body {
    list [lindex [command 1.6415] 0] [lindex [command 1.9664] 0]
} -result {1 1}

test command-missing {the command fails with no output given} -body {
    command
} -result {1 {} {usage: tclsh trim.tcl OUTPUT, one measured output in volts}}

test command-two {the command fails with two outputs given} -body {
    command 1.8 1.9
} -result {1 {} {usage: tclsh trim.tcl OUTPUT, one measured output in volts}}

foreach {name value message} {
    word abc {trim: output 'abc' is not a number}
    empty {} {trim: no output given}
    words {1.8 1.9} {trim: output '1.8 1.9' is several words, expected one number}
    nan NaN {trim: output 'NaN' is not a number}
    inf Inf {trim: output 'Inf' is not a number}
    negative -1.8 {trim: output -1.8 V lies outside 1.1 V to 2.8 V}
    zero 0 {trim: output 0 V lies outside 1.1 V to 2.8 V}
    absurd 5 {trim: output 5 V lies outside 1.1 V to 2.8 V}
} {
    test command-garbled-$name "the command fails on output '$value'" -body {
        command $value
    } -result [list 1 {} $message]
}

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
