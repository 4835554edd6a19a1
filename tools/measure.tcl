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

# Keep the rows of a table up to a time
# A transient run is causal, so the rows up to a time are what a run
# stopped there gives.
proc measure::cut {table stop} {
    set times [column $table time]
    set last [lsearch -sorted -real -bisect $times $stop]
    set result [dict create]
    dict for {name values} $table {
        dict set result $name [lrange $values 0 $last]
    }
    return $result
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

# Pump decisions from the strobes and the phase flips
# Each strobe gives one decision: the output at the strobe, and whether a
# phase flipped before the next strobe. The last strobe has no interval
# after it and is left out.
proc measure::decisions {times vout strobes flips} {
    if {[llength $strobes] < 2} {
        error "measure: [llength $strobes] strobes, at least 2 are needed"
    }
    set result {}
    set flips [lsort -real $flips]
    set index 0
    foreach strobe [lrange $strobes 0 end-1] next [lrange $strobes 1 end] {
        while {$index < [llength $flips] && [lindex $flips $index] <= $strobe} {
            incr index
        }
        set pumped [expr {$index < [llength $flips] && [lindex $flips $index] < $next}]
        lappend result [list $strobe [value_at $times $vout $strobe] $pumped]
    }
    return $result
}

# Decisions once the pump regulates
# Decisions before settle belong to the enable sequence, and a burst that
# follows it to the start. Regulation begins at the first holding decision
# after settle.
proc measure::regulating_decisions {decisions settle} {
    set first -1
    set index 0
    foreach decision $decisions {
        if {[lindex $decision 0] >= $settle && ![lindex $decision 2]} {
            set first $index
            break
        }
        incr index
    }
    if {$first < 0} {
        error "measure: the pump never skipped a decision after [format %.3g $settle] s, so it did not regulate"
    }
    return [lrange $decisions $first end]
}

# Comparator trip level in output volts
# Every pumping decision saw the output below the trip level and every
# holding one above it, so the level lies between the highest pumping and
# the lowest holding output. The two may overlap by up to overlap, the
# comparator's own spread from one strobe to the next. A larger overlap is
# an error, because then no single level explains the decisions.
proc measure::trip_level {decisions {overlap 0.0}} {
    set low -Inf
    set high Inf
    foreach decision $decisions {
        lassign $decision time level pumped
        if {$pumped} {
            set low [expr {max($low, $level)}]
        } else {
            set high [expr {min($high, $level)}]
        }
    }
    if {$low == -Inf || $high == Inf} {
        error "measure: the decisions need both a pump and a hold to bracket the trip level"
    }
    if {$low - $high > $overlap} {
        error [format "measure: a pump at %.5f V lies above a hold at %.5f V" $low $high]
    }
    return [dict create level [expr {0.5 * ($low + $high)}] width [expr {$high - $low}]]
}

# Output lift of one packet
# A packet is still settling at the next strobe, so each lift is taken over
# the two decisions from its strobe, less two droops. The droop is the mean
# change over a holding decision that follows another. Packets on decisions
# in a row are taken together, over the decisions from the first to two
# after the last, and share their lift equally.
proc measure::packet_lift {decisions} {
    set droops {}
    set lifts {}
    set count [llength $decisions]
    for {set k 1} {$k < $count - 1} {incr k} {
        set previous [lindex $decisions [expr {$k - 1}]]
        set decision [lindex $decisions $k]
        set next [lindex $decisions [expr {$k + 1}]]
        if {![lindex $decision 2] && ![lindex $previous 2]} {
            lappend droops [expr {[lindex $next 1] - [lindex $decision 1]}]
        }
    }
    if {[llength $droops] == 0} {
        error "measure: a packet lift needs two holding decisions in a row"
    }
    set droop [expr {[tcl::mathop::+ {*}$droops] / double([llength $droops])}]
    for {set k 0} {$k < $count} {incr k} {
        if {![lindex $decisions $k 2]} continue

        # Find the run of packets from this one
        set last $k
        while {$last + 1 < $count && [lindex $decisions [expr {$last + 1}] 2]} {
            incr last
        }
        set packets [expr {$last - $k + 1}]
        set after [expr {$last + 2}]
        if {$after >= $count} break
        set lift [expr {([lindex $decisions $after 1] - [lindex $decisions $k 1] - ($packets + 1) * $droop) / $packets}]
        lappend lifts {*}[lrepeat $packets $lift]
        set k $last
    }
    if {[llength $lifts] == 0} {
        error "measure: a packet lift needs a pumping decision two before the end"
    }
    return [expr {[tcl::mathop::+ {*}$lifts] / double([llength $lifts])}]
}

# Mean output with no load
# With no load a packet interval outlasts any affordable run, so the case
# runs with a light bench load that finds the trip level quickly. The
# output with no load rises by one lift at the first decision below the
# trip level and falls back linearly, so its mean lies half a lift above.
proc measure::noload_mean {decisions settle {overlap 0.0}} {
    set regulating [regulating_decisions $decisions $settle]
    set trip [trip_level $regulating $overlap]
    set lift [packet_lift $regulating]
    if {$lift <= 0.0} {
        error [format "measure: packet lift %.4g V is not positive" $lift]
    }
    return [dict create mean [expr {[dict get $trip level] + 0.5 * $lift}] \
        trip [dict get $trip level] width [dict get $trip width] lift $lift]
}

# Idle current and packet charge of a current
# A packet's current goes on for a decision or two after its own, so the
# idle current is taken over holding decisions at least quiet decisions
# after the last packet, and each packet's charge over the whole interval
# from its strobe to the next packet's, less the idle current over it.
proc measure::packet_charges {times current decisions quiet} {
    set idle {}
    set packets {}
    set since -1
    set start ""
    foreach decision [lrange $decisions 0 end-1] next [lrange $decisions 1 end] {
        lassign $decision time level pumped
        set stop [lindex $next 0]
        if {$pumped} {
            if {$start ne ""} {
                lappend packets [list $start $time]
            }
            set start $time
            set since 0
        } elseif {$since >= 0} {
            incr since
        }
        if {!$pumped && $since > $quiet} {
            lappend idle [list [window_mean $times $current $time $stop] [expr {$stop - $time}]]
        }
    }
    if {[llength $idle] == 0} {
        error "measure: no holding decision lies $quiet decisions clear of a packet"
    }
    if {[llength $packets] == 0} {
        error "measure: a packet charge needs two packets"
    }
    set charge 0.0
    set duration 0.0
    foreach pair $idle {
        lassign $pair mean length
        set charge [expr {$charge + $mean * $length}]
        set duration [expr {$duration + $length}]
    }
    set idle_current [expr {$charge / $duration}]
    set total 0.0
    foreach interval $packets {
        lassign $interval from to
        set total [expr {$total + ([window_mean $times $current $from $to] - $idle_current) * ($to - $from)}]
    }
    return [dict create idle $idle_current packet [expr {$total / [llength $packets]}]]
}

# Supply currents with no load
# A bench pull on the output makes the pump fire every few decisions. With
# no load, packets come at the rate at which the output's own loads drain
# one packet, and every current is its idle value plus that rate times its
# charge a packet (measure::packet_charges). currents maps names to records,
# output names the pump's output current and drain the current that the
# output's own loads draw.
proc measure::noload_currents {times currents decisions output drain settle {quiet 2}} {
    set regulating [regulating_decisions $decisions $settle]
    foreach name [concat $output $drain [dict keys $currents]] {
        if {![dict exists $currents $name]} {
            error "measure: no current '$name'"
        }
        set charge($name) [packet_charges $times [dict get $currents $name] $regulating $quiet]
    }
    set packet [dict get $charge($output) packet]
    if {$packet <= 0.0} {
        error [format "measure: a packet delivers %.4g C, which is not positive" $packet]
    }
    set net_drain [expr {[dict get $charge($drain) idle] - [dict get $charge($output) idle]}]
    if {$net_drain <= 0.0} {
        error [format "measure: the output loads draw %.4g A net, so no packet is ever needed" $net_drain]
    }
    set rate [expr {$net_drain / $packet}]
    set result [dict create rate $rate packet $packet]
    dict for {name values} $currents {
        dict set result $name [expr {[dict get $charge($name) idle] + $rate * [dict get $charge($name) packet]}]
    }
    return $result
}

# Phase flips away from the clock
# Kit flip-flops can flip inside one long time step with nothing moving at
# their clock, or at the TICKD fall. A flip is late when it comes before the
# first TICKD rise, after the fall of the TICKD pulse that it follows, or
# more than margin later after its rise than the fastest flip of the
# record, whose delay is the flip-flop's own at this corner.
proc measure::late_flips {clock_rises clock_falls flips margin} {
    set clock_rises [lsort -real $clock_rises]
    set clock_falls [lsort -real $clock_falls]
    set delays {}
    set count 0
    foreach flip $flips {
        set last ""
        foreach rise $clock_rises {
            if {$rise > $flip} break
            set last $rise
        }
        if {$last eq ""} {
            incr count
            continue
        }
        set fall ""
        foreach time $clock_falls {
            if {$time > $last} {
                set fall $time
                break
            }
        }
        if {$fall ne "" && $flip > $fall} {
            incr count
            continue
        }
        lappend delays [expr {$flip - $last}]
    }
    if {[llength $delays]} {
        set fastest [tcl::mathfunc::min {*}$delays]
        foreach delay $delays {
            if {$delay - $fastest > $margin} {
                incr count
            }
        }
    }
    return $count
}

# Most packets that one crossing of the trip level fired
# Under load the pump may fire on several decisions in a row, each of which
# saw the output low. A packet whose decision saw the output above the
# lowest output at which the pump held, by more than the comparator's own
# spread overlap, comes from a decision that should have held, so it adds to
# the packets of the crossing before it.
proc measure::packets_per_decision {decisions {overlap 0.0}} {
    set holding [lmap decision $decisions {
        if {[lindex $decision 2]} continue
        lindex $decision 1
    }]
    if {[llength $holding] == 0} {
        error "measure: no holding decision to tell a wrong packet by"
    }
    set lowest [tcl::mathfunc::min {*}$holding]
    set most 0
    set extra 0
    foreach decision $decisions {
        if {![lindex $decision 2]} {
            set extra 0
        } elseif {[lindex $decision 1] > $lowest + $overlap} {
            incr extra
            set most [expr {max($most, $extra)}]
        }
    }
    return [expr {1 + $most}]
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
    # Find the largest and smallest steps
    # A threshold that falls with the code gives a step at or below zero,
    # which stands as the smallest step rather than stopping the figures. A
    # tap out of order gives one, and its neighbours double, so trim_step
    # fails. No falling step can pass both rows, since a span of 120 mV on
    # each side needs the other 30 steps to average at least 8 mV.
    set step_max -Inf
    set step_min Inf
    for {set code -16} {$code < 15} {incr code} {
        set step [expr {[dict get $thresholds [expr {$code + 1}]] - [dict get $thresholds $code]}]
        if {$step > $step_max} {set step_max $step}
        if {$step < $step_min} {set step_min $step}
    }
    set span_above [expr {[dict get $thresholds 15] - $centre}]
    set span_below [expr {$centre - [dict get $thresholds -16]}]
    set middle [expr {0.5 * ([dict get $thresholds -1] + [dict get $thresholds 0])}]
    return [dict create step_max $step_max step_min $step_min \
        span_min [expr {min($span_above, $span_below)}] centre_error [expr {$middle - $centre}]]
}

# Read the threshold of every trim code
# The trim deck appends to its file, so a code met twice means a reused
# run folder, and fails rather than keeping one of the two.
proc measure::read_thresholds {path} {
    if {![file readable $path]} {
        error "measure: no thresholds at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set thresholds [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3 || [lindex $line 0] ne "threshold"
                || ![string is integer -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            error "measure: unreadable threshold line '$line' in $path"
        }
        if {[dict exists $thresholds [lindex $line 1]]} {
            error "measure: $path gives code [lindex $line 1] twice"
        }
        dict set thresholds [lindex $line 1] [lindex $line 2]
    }
    return $thresholds
}

# Print a figure as the sign-off tool reads it
proc measure::figure {name value {format %.4g}} {
    puts "$name = [format $format $value]"
}

# Packets fired by a settled output with no load
# The output has settled once the pump holds after the enable sequence, so
# every burst after that fires from the trip level. The result is the first
# phase flip of each such burst. Flips less than 1.5 decision periods apart
# belong to one burst. The decision of the record's last packet may lie
# past its end, so the bursts come from the flips alone.
proc measure::settled_packets {decisions flips settle period} {
    set regulating [regulating_decisions $decisions $settle]
    set hold [lindex $regulating 0 0]
    set result {}
    set previous ""
    foreach flip [lsort -real $flips] {
        if {$flip <= $hold} continue
        if {$previous eq "" || $flip - $previous >= 1.5 * $period} {
            lappend result $flip
        }
        set previous $flip
    }
    return $result
}

# Window of whole no-load packet intervals
# It runs from the first settled packet to the last, and must hold at least
# minimum intervals, or the record is too short to give a figure.
proc measure::interval_window {packets minimum} {
    set count [expr {max([llength $packets] - 1, 0)}]
    if {$count < $minimum} {
        error [format "measure: %d whole packet intervals after the output settled, at least %d are needed, so the run is too short" \
            $count $minimum]
    }
    return [list [lindex $packets 0] [lindex $packets end] $count]
}

# Mean of a record over each packet interval
proc measure::interval_means {times values packets} {
    if {[llength $packets] < 2} {
        error "measure: [llength $packets] packets, at least 2 are needed for an interval"
    }
    return [lmap start [lrange $packets 0 end-1] stop [lrange $packets 1 end] {
        window_mean $times $values $start $stop
    }]
}
