# mosdub trim code

namespace eval ::trim {
    # Aim at the nominal output
    # It is the specification's output, on which the 32 thresholds are centred.
    variable target 1.800

    # Move one step a code
    # Each code moves the divider's tap by one unit of its string, and the
    # lower resistor is 76 such units, so a code is VREF / 76 (7.895 mV).
    # The trim bench measures 7.89 mV to 7.90 mV at every corner.
    variable step [expr {0.6 / 76}]

    # Reject what the clamped code cannot bring within the trimmed window
    # The window is the specification's limit on the trimmed output.
    variable window 0.040

    # Span the 5-bit codes
    # The trim word is two's complement, so it runs from -16 to 15.
    variable lowest_code -16
    variable highest_code 15

    # Accept outputs from 1.1 V to 2.8 V
    # The precharge leaves at least the lowest cell, and a doubler can't pass twice the highest.
    variable lowest_output 1.1
    variable highest_output 2.8
}

# Read one measured output in volts
# Only a plain decimal number passes, so NaN, Inf, hexadecimal and octal
# forms that Tcl would otherwise read as numbers fail here.
proc ::trim::read_output {text} {
    variable lowest_output
    variable highest_output
    set text [string trim $text]
    if {$text eq ""} {
        error "trim: no output given"
    }
    if {[llength [split $text]] > 1} {
        error "trim: output '$text' is several words, expected one number"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "trim: output '$text' is not a number"
    }
    scan $text %f output
    if {$output < $lowest_output || $output > $highest_output} {
        error "trim: output $text V lies outside $lowest_output V to $highest_output V"
    }
    return $output
}

# Map an output to its code
# The output rises by one step a code, so the code moves against the error.
# The span is the outputs that some code brings within half a step of the
# target. Beyond it the code is clamped, with a warning on stderr, as long
# as the clamped code leaves the output within the trimmed window. A part
# further out fails, since no code can make it meet its limit.
proc ::trim::code {text} {
    variable target
    variable step
    variable lowest_code
    variable highest_code
    set output [read_output $text]
    set code [expr {int(round(($target - $output) / $step))}]
    if {$code > $highest_code} {
        set edge [expr {$target - ($highest_code + 0.5) * $step}]
        check_window $text $output $highest_code [expr {1e3 * ($edge - $output)}] below
        puts stderr [format "trim: warning, output %s V lies %.2f mV below the span, code clamped to %d" \
            $text [expr {1e3 * ($edge - $output)}] $highest_code]
        return $highest_code
    }
    if {$code < $lowest_code} {
        set edge [expr {$target - ($lowest_code - 0.5) * $step}]
        check_window $text $output $lowest_code [expr {1e3 * ($output - $edge)}] above
        puts stderr [format "trim: warning, output %s V lies %.2f mV above the span, code clamped to %d" \
            $text [expr {1e3 * ($output - $edge)}] $lowest_code]
        return $lowest_code
    }
    return $code
}

# Fail an output that the clamped code leaves outside the window
proc ::trim::check_window {text output code beyond side} {
    variable target
    variable step
    variable window
    set trimmed [expr {$output + $code * $step}]
    if {abs($trimmed - $target) > $window} {
        error [format "trim: output %s V lies %.2f mV %s the span, and code %d leaves it at %.4f V, beyond the %.0f mV trimmed window" \
            $text $beyond $side $code $trimmed [expr {1e3 * $window}]]
    }
}

# Print the code of the output given on the command line
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 1} {
        puts stderr "usage: tclsh trim.tcl OUTPUT, one measured output in volts"
        exit 1
    }
    if {[catch {::trim::code [lindex $::argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
