# Step-control convergence study

# Runs the function and start-up benches at every corner with the step
# control of signoff/mosdub.toml and with it halved (sweeps/convergence.toml),
# then prints each figure of both and its change against the limit. A figure
# that moves by more than its limit, or a bench that fails, fails the study.

set limits {
    mean_high_full_v 0.0005 mean_high_noload_v 0.0005 mean_low_noload_v 0.0005 mean_low_full_v 0.0005
    ripple_high_mv 1.0 efficiency_high_pct 0.3 efficiency_low_pct 0.3
    packets_max 0 late_flips 0 time_us 0.2 reenable_min_v 0.0005
}

# Name the figures that each bench must print
set expected {
    function {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v
        ripple_high_mv efficiency_high_pct efficiency_low_pct packets_max late_flips}
    startup {time_us reenable_min_v}
}

# Run each bench at its row's condition
# The startup row is specified at 1.1 V at every corner, and the function
# rows at each corner's own supply.
set conditions {
    function {}
    startup {--at vdd=1.1}
}
set corners {tt ss_cold ff_hot}
set benches {function startup}
foreach {option value} $argv {
    switch -- $option {
        -benches {set benches $value}
        -corners {set corners $value}
        default {
            puts stderr "convergence: unknown option $option (options: -benches -corners)"
            exit 2
        }
    }
}

# Start one bench at one corner
proc start {bench corner} {
    puts "convergence: starting $bench at $corner"
    set kind [lindex [split $bench _] 0]
    set command [list signoff sim sweeps/convergence.toml $bench --corner $corner --out build/convergence/${bench}_$corner \
        {*}[dict get $::conditions $kind]]
    return [open |[concat $command [list 2>@1]] r]
}

# Read the figures of a finished run
# signoff sim prints the "name = number" figures that the bench printed.
# Runs finish in any order, so a run's time is the sum of the ngspice times
# in its bench's command.log, not the wall time to its reading.
proc finish {channel bench corner} {
    set output [read $channel]
    if {[catch {close $channel}]} {
        puts $output
        error "convergence: $bench at $corner failed"
    }
    set figures [dict create]
    foreach {match name value} [regexp -all -inline {([A-Za-z_]+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    set logs [glob -nocomplain build/convergence/${bench}_$corner/spec/*/*/command.log]
    if {[llength $logs] == 0} {
        error "convergence: $bench at $corner left no command.log"
    }
    set seconds 0.0
    foreach log $logs {
        set file [open $log r]
        set text [read $file]
        close $file
        foreach {match value} [regexp -all -inline {took ([0-9.]+) s} $text] {
            set seconds [expr {$seconds + $value}]
        }
    }
    dict set figures run_s [format %.0f $seconds]
    puts "convergence: $bench at $corner done, its ngspice runs took [dict get $figures run_s] s"
    return $figures
}

# Run both step controls at every corner side by side
set failed 0
set rows {}
foreach bench $benches {
    foreach corner $corners {
        set channel(normal,$corner) [start ${bench}_normal $corner]
        set channel(fine,$corner) [start ${bench}_fine $corner]
    }
    foreach corner $corners {
        set base [finish $channel(normal,$corner) ${bench}_normal $corner]
        set halved [finish $channel(fine,$corner) ${bench}_fine $corner]
        foreach name [dict get $expected $bench] {
            set limit [dict get $limits $name]
            if {![dict exists $base $name] || ![dict exists $halved $name]} {
                puts "convergence: $bench at $corner printed no $name"
                set failed 1
                continue
            }
            set change [expr {abs([dict get $halved $name] - [dict get $base $name])}]
            set verdict [expr {$change <= $limit && ($limit > 0 || $change == 0) ? "converged" : "MOVED"}]
            if {$verdict ne "converged"} {set failed 1}
            lappend rows [format "%-8s %-20s %12s %12s %10.4g %s" $corner $name \
                [dict get $base $name] [dict get $halved $name] $change $verdict]
        }
        lappend rows [format "%-8s %-20s %12s %12s" $corner "${bench}_run_s" [dict get $base run_s] [dict get $halved run_s]]
    }
}

# Print the table
puts [format "%-8s %-20s %12s %12s %10s" corner figure normal halved change]
puts [join $rows \n]
if {$failed} {
    puts "convergence: FAILED"
    exit 1
}
puts "convergence: every figure converged"
