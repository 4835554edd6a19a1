# mosdub bench measurements

namespace eval measure {
    namespace export *
}

# Read a table written by ngspice wrdata
# The first line holds the vector names and every later line one time point.
# Any missing, short or non-numeric entry is an error, never a zero.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "measure: $path holds fewer than two samples"
    }
    set names [lindex $lines 0]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "measure: $path line $row has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names value $line {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "measure: $path line $row has a non-numeric value '$value'"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Fetch one column by name
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Times where a signal crosses a level
# Direction is rise, fall or both. Each time is interpolated linearly.
proc measure::crossings {times values level {direction both}} {
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$previous_value < $level && $value >= $level}]
        set falling [expr {$previous_value > $level && $value <= $level}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Value of a signal at one time, by linear interpolation
proc measure::value_at {times values at} {
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    if {$at < $previous_time || $at > [lindex $times end]} {
        error "measure: time $at lies outside the record"
    }
    foreach time $times value $values {
        if {$time >= $at} {
            if {$time == $previous_time} {
                return $value
            }
            set fraction [expr {($at - $previous_time) / double($time - $previous_time)}]
            return [expr {$previous_value + $fraction * ($value - $previous_value)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [lindex $values end]
}

# Time average over a window
# Integrate by the trapezoid rule, so unequal time steps weigh correctly.
proc measure::window_mean {times values start stop} {
    if {$stop <= $start} {
        error "measure: empty window from $start to $stop"
    }
    set area 0.0
    set previous_time $start
    set previous_value [value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        set previous_time $time
        set previous_value $value
    }
    set last [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($last + $previous_value) * ($stop - $previous_time)}]
    return [expr {$area / ($stop - $start)}]
}

# Largest minus smallest over a window
proc measure::peak_to_peak {times values start stop} {
    set low [value_at $times $values $start]
    set high $low
    foreach time $times value $values {
        if {$time < $start} continue
        if {$time > $stop} break
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    return [expr {$high - $low}]
}

# Packet times from the phase flips after a settling time
proc measure::packet_times {times phase level settle} {
    set result {}
    foreach time [crossings $times $phase $level both] {
        if {$time >= $settle} {
            lappend result $time
        }
    }
    return $result
}

# Window of whole packet-to-packet intervals
# The output sits at the same point of its sawtooth at both ends, so a mean,
# ripple or energy over it carries no partial interval.
proc measure::packet_window {packets} {
    if {[llength $packets] < 2} {
        error "measure: [llength $packets] packets after settling, at least 2 are needed"
    }
    return [list [lindex $packets 0] [lindex $packets end]]
}

# Mean of a signal over whole packet intervals
proc measure::mean_over_packets {times values packets} {
    lassign [packet_window $packets] start stop
    return [window_mean $times $values $start $stop]
}

# Efficiency from output and input power
proc measure::efficiency {output_power input_power} {
    if {$input_power <= 0.0} {
        error "measure: input power $input_power is not positive"
    }
    return [expr {$output_power / $input_power}]
}

# Value of largest magnitude, sign kept
proc measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick a worst from"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

# Largest value
proc measure::largest {values} {
    if {[llength $values] == 0} {
        error "measure: no values to pick the largest from"
    }
    return [tcl::mathfunc::max {*}$values]
}

# Longest run of packets on consecutive decisions
# Flips closer than 1.5 decision periods belong to one burst.
proc measure::longest_burst {packets period} {
    if {[llength $packets] == 0} {
        error "measure: no packets to count"
    }
    set longest 1
    set run 1
    set previous [lindex $packets 0]
    foreach time [lrange $packets 1 end] {
        if {$time - $previous < 1.5 * $period} {
            incr run
        } else {
            set run 1
        }
        if {$run > $longest} {set longest $run}
        set previous $time
    }
    return $longest
}

# Packets once the output has reached regulation
# The start-up burst ends at the first skipped decision. Packets from the
# one after that gap on belong to regulation.
proc measure::regulating_packets {packets period} {
    set starts [burst_starts $packets $period 1.5]
    if {[llength $starts] == 0} {
        error "measure: the pump never skipped a decision, so it did not regulate"
    }
    return [lrange $packets [lsearch -exact $packets [lindex $starts 0]] end]
}

# Burst starts of a settled pump at light load
# A burst that follows a gap of at least gap_periods decisions starts at the
# comparator threshold. The start-up burst has no gap before it and is left
# out.
proc measure::burst_starts {packets period gap_periods} {
    set result {}
    set previous ""
    foreach time $packets {
        if {$previous ne "" && $time - $previous >= $gap_periods * $period} {
            lappend result $time
        }
        set previous $time
    }
    return $result
}

# Window of whole settled intervals at light load
# With two settled bursts or more, the window runs from the first to the
# last. With one, it runs from the point before that burst where the output
# falls through its final value to the end of the record, so both ends sit
# at the same level on the same slope and the window holds one whole
# interval in another phase. The record must end on that slope, at least
# gap_periods decisions after the last packet.
proc measure::settled_window {times vout packets period gap_periods} {
    set bursts [burst_starts $packets $period $gap_periods]
    if {[llength $bursts] >= 2} {
        return [list [lindex $bursts 0] [lindex $bursts end]]
    }
    if {[llength $bursts] == 0} {
        error "measure: no burst after a gap of $gap_periods decisions"
    }
    set burst [lindex $bursts 0]
    set index [lsearch -exact $packets $burst]
    set startup_end [lindex $packets [expr {$index - 1}]]
    if {[lindex $times end] - [lindex $packets end] < $gap_periods * $period} {
        error "measure: the record ends within $gap_periods decisions of the last packet, so its final value is not on the settled slope"
    }
    set level [lindex $vout end]
    set start ""
    foreach time [crossings $times $vout $level fall] {
        if {$time > $startup_end && $time < $burst} {
            set start $time
        }
    }
    if {$start eq ""} {
        error "measure: one settled burst, and the output never fell through its final value before it"
    }
    return [list $start [lindex $times end]]
}

# Largest voltage across any pair of device terminals
# Each pair is two column names. The result is the largest magnitude seen.
proc measure::stress {table pairs} {
    set result 0.0
    foreach pair $pairs {
        lassign $pair first second
        foreach a [column $table $first] b [column $table $second] {
            set across [expr {abs($a - $b)}]
            if {$across > $result} {set result $across}
        }
    }
    return $result
}

# Trim figures from the threshold of every code
# thresholds is a dict from code (-16 to 15) to volts.
proc measure::trim_figures {thresholds centre} {
    if {[dict size $thresholds] != 32} {
        error "measure: [dict size $thresholds] trim codes, expected 32"
    }
    for {set code -16} {$code < 16} {incr code} {
        if {![dict exists $thresholds $code]} {
            error "measure: no threshold for code $code"
        }
    }
    set step_max 0.0
    set step_min Inf
    for {set code -16} {$code < 15} {incr code} {
        set step [expr {[dict get $thresholds [expr {$code + 1}]] - [dict get $thresholds $code]}]
        if {$step <= 0.0} {
            error "measure: threshold falls from code $code to [expr {$code + 1}]"
        }
        if {$step > $step_max} {set step_max $step}
        if {$step < $step_min} {set step_min $step}
    }
    set span_above [expr {[dict get $thresholds 15] - $centre}]
    set span_below [expr {$centre - [dict get $thresholds -16]}]
    set middle [expr {0.5 * ([dict get $thresholds -1] + [dict get $thresholds 0])}]
    return [dict create step_max $step_max step_min $step_min \
        span_min [expr {min($span_above, $span_below)}] centre_error [expr {$middle - $centre}]]
}

# Trim code that brings a measured output nearest its target
# The output rises by one step for each code, so the code moves against the error.
proc measure::trim_code {output target step} {
    if {$step <= 0.0} {
        error "measure: trim step $step is not positive"
    }
    set code [expr {int(round(($target - $output) / $step))}]
    return [expr {max(-16, min(15, $code))}]
}

# Print a figure as the sign-off tool reads it
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}
