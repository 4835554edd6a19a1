# Step-control convergence study

# Runs the function and start-up benches at every corner with the step
# control of signoff/mosdub.toml and with it halved (sweeps/convergence.toml),
# then prints each figure of both and its change against the limit. A figure
# that moves by more than its limit, or a bench that fails, fails the study.

set limits {
    mean_high_full_v 0.0005 mean_high_noload_v 0.0005 mean_low_noload_v 0.0005 mean_low_full_v 0.0005
    ripple_high_mv 1.0 efficiency_high_pct 0.3 efficiency_low_pct 0.3
    packets_max 0 late_flips 0 time_us 0.2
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
    set command [list signoff sim sweeps/convergence.toml $bench --corner $corner --out build/convergence/${bench}_$corner]
    return [open |[concat $command [list 2>@1]] r]
}

# Read the figures of a finished run
# signoff sim prints the "name = number" figures that the bench printed.
proc finish {channel bench corner started} {
    set output [read $channel]
    if {[catch {close $channel}]} {
        puts $output
        error "convergence: $bench at $corner failed"
    }
    set figures [dict create]
    foreach {match name value} [regexp -all -inline {([A-Za-z_]+)\s*=\s*([-+0-9.eE]+)} $output] {
        dict set figures $name $value
    }
    dict set figures wall_s [expr {[clock seconds] - $started}]
    puts "convergence: $bench at $corner done in [dict get $figures wall_s] s"
    return $figures
}

# Run both step controls at every corner side by side
set failed 0
set rows {}
foreach bench $benches {
    set started [clock seconds]
    foreach corner $corners {
        set channel(normal,$corner) [start ${bench}_normal $corner]
        set channel(fine,$corner) [start ${bench}_fine $corner]
    }
    foreach corner $corners {
        set base [finish $channel(normal,$corner) ${bench}_normal $corner $started]
        set halved [finish $channel(fine,$corner) ${bench}_fine $corner $started]
        dict for {name limit} $limits {
            if {![dict exists $base $name]} continue
            if {![dict exists $halved $name]} {
                puts "convergence: ${bench}_fine at $corner printed no $name"
                set failed 1
                continue
            }
            set change [expr {abs([dict get $halved $name] - [dict get $base $name])}]
            set verdict [expr {$change <= $limit && ($limit > 0 || $change == 0) ? "converged" : "MOVED"}]
            if {$verdict ne "converged"} {set failed 1}
            lappend rows [format "%-8s %-20s %12s %12s %10.4g %s" $corner $name \
                [dict get $base $name] [dict get $halved $name] $change $verdict]
        }
        lappend rows [format "%-8s %-20s %12s %12s" $corner "${bench}_wall_s" [dict get $base wall_s] [dict get $halved wall_s]]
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
