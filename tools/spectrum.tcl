# mosdub output spectrum

namespace eval spectrum {}

# Read one sample a line
# A line that is not a finite number fails the read, as does a record too
# short for a spectrum.
proc spectrum::read_samples {path} {
    if {![file readable $path]} {
        error "spectrum: no samples at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        # Take plain decimals only, because Tcl also reads 0x10 as a number
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $line]} {
            error "spectrum: line $number of $path is not a number: '$line'"
        }
        lappend samples $line
    }
    if {[llength $samples] < 16} {
        error "spectrum: $path holds [llength $samples] samples, too few for a spectrum"
    }
    return $samples
}

# Transform in place, radix 2
# real and imaginary are lists of a power-of-two length.
proc spectrum::fft {real imaginary} {
    set n [llength $real]

    # Reorder by reversed bits
    set j 0
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$i < $j} {
            set t [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $t
            set t [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $t
        }
        set k [expr {$n >> 1}]
        while {$k <= $j} {
            set j [expr {$j - $k}]
            set k [expr {$k >> 1}]
        }
        set j [expr {$j + $k}]
    }

    # Combine butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $n} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        set step [expr {-2.0 * $pi / $size}]
        for {set m 0} {$m < $half} {incr m} {
            set wr [expr {cos($step * $m)}]
            set wi [expr {sin($step * $m)}]
            for {set i $m} {$i < $n} {incr i $size} {
                set p [expr {$i + $half}]
                set xr [lindex $real $p]
                set xi [lindex $imaginary $p]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $real $i]
                set ui [lindex $imaginary $i]
                lset real $i [expr {$ur + $tr}]
                lset imaginary $i [expr {$ui + $ti}]
                lset real $p [expr {$ur - $tr}]
                lset imaginary $p [expr {$ui - $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# Amplitude spectrum of a sampled signal
# The record is cut to the largest power of two, its mean removed, and a
# Hann window applied. Each bin gives the peak amplitude of a tone on that
# bin, in volts, so a 1 mV tone reads 1e-3 whatever the record length.
# Returns a list of frequency and amplitude pairs up to half the rate.
proc spectrum::amplitudes {samples step} {
    if {$step <= 0.0} {
        error "spectrum: sample step $step is not positive"
    }
    set n 1
    while {$n * 2 <= [llength $samples]} {
        set n [expr {$n * 2}]
    }
    set samples [lrange $samples 0 [expr {$n - 1}]]
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($n)}]
    set pi [expr {acos(-1.0)}]
    set real {}
    set imaginary {}
    for {set i 0} {$i < $n} {incr i} {
        set window [expr {0.5 - 0.5 * cos(2.0 * $pi * $i / $n)}]
        lappend real [expr {([lindex $samples $i] - $mean) * $window}]
        lappend imaginary 0.0
    }
    lassign [fft $real $imaginary] real imaginary

    # Scale for the window's coherent gain of one half
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set magnitude [expr {hypot([lindex $real $k], [lindex $imaginary $k])}]
        lappend result [expr {$k / ($n * $step)}] [expr {4.0 * $magnitude / $n}]
    }
    return $result
}

# Largest tones of a spectrum
# A tone is a bin higher than its two neighbours on each side, so the Hann
# window's skirt of one tone counts once. Returns up to count pairs of
# frequency and amplitude, the largest first.
proc spectrum::tones {pairs count} {
    set frequencies {}
    set amplitudes {}
    foreach {frequency amplitude} $pairs {
        lappend frequencies $frequency
        lappend amplitudes $amplitude
    }
    set peaks {}
    for {set k 2} {$k < [llength $amplitudes] - 2} {incr k} {
        set here [lindex $amplitudes $k]
        set peak 1
        foreach offset {-2 -1 1 2} {
            if {[lindex $amplitudes [expr {$k + $offset}]] >= $here} {
                set peak 0
            }
        }
        if {$peak} {
            lappend peaks [list [lindex $frequencies $k] $here]
        }
    }
    set peaks [lsort -real -decreasing -index 1 $peaks]
    return [concat {*}[lrange $peaks 0 [expr {$count - 1}]]]
}
