# Step-control convergence study

# Runs every bench that feeds a row of the whole regulator at its extreme
# corners and supplies, with the step control of signoff/mosdub.toml and
# with it halved (sweeps/convergence.toml), then prints each figure of both
# and its change against the limit. A figure that moves by more than its
# limit, a figure that either run leaves out, or a run that fails, fails the
# study. Runs go a few at a time, each in a folder of its own.

source [file join [file dirname [info script]] pool.tcl]

set limits {
    mean_high_full_v 0.0005 mean_high_noload_v 0.0005 mean_low_noload_v 0.0005 mean_low_full_v 0.0005
    ripple_high_mv 1.0 ripple_mv 1.0 efficiency_high_pct 0.3 efficiency_low_pct 0.3
    packets_max 0 late_flips 0 time_us 0.2 reenable_min_v 0.0005 stress_max_v 0.01
    error_mv 0.5 error_untrimmed_mv 0.5 code 0 input_ua 0.1
}

# Name the runs
# Each is a bench, a corner and the supply of the rows that read it there.
# The function bench runs at each corner's own supply. The startup bench
# runs at 1.1 V, the supply of its rows, and at ff_hot also at 1.4 V, where
# the start-up stress is largest. The regulation bench runs at its two
# extreme corners and supplies, and the quiescent bench at tt, its row's
# only corner.
set runs {
    function tt {} {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v
        ripple_high_mv efficiency_high_pct efficiency_low_pct packets_max late_flips stress_max_v}
    function ss_cold {} {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v
        ripple_high_mv efficiency_high_pct efficiency_low_pct packets_max late_flips stress_max_v}
    function ff_hot {} {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v
        ripple_high_mv efficiency_high_pct efficiency_low_pct packets_max late_flips stress_max_v}
    startup tt 1.1 {time_us reenable_min_v stress_max_v}
    startup ss_cold 1.1 {time_us reenable_min_v stress_max_v}
    startup ff_hot 1.1 {time_us reenable_min_v stress_max_v}
    startup ff_hot 1.4 {stress_max_v}
    regulation ss_cold 1.1 {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v
        error_mv error_untrimmed_mv code}
    regulation ff_hot 1.4 {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v
        error_mv error_untrimmed_mv code ripple_mv}
    quiescent tt {} {input_ua}
}
set benches {function startup regulation quiescent}
set corners {tt ss_cold ff_hot}
set jobs 6
foreach {option value} $argv {
    switch -- $option {
        -benches {set benches $value}
        -corners {set corners $value}
        -jobs {set jobs $value}
        default {
            puts stderr "convergence: unknown option $option (options: -benches -corners -jobs)"
            exit 2
        }
    }
}

# Start every run
set names {}
set commands [dict create]
set expected [dict create]
foreach {bench corner vdd figures} $runs {
    if {$bench ni $benches || $corner ni $corners} continue
    foreach control {normal fine} {
        set name ${bench}_${control}_$corner[expr {$vdd eq "" ? "" : "_$vdd"}]
        set command [list signoff sim sweeps/convergence.toml ${bench}_$control --corner $corner --samples 0 \
            --out build/convergence/$name]
        if {$vdd ne ""} {
            lappend command --at vdd=$vdd
        }
        lappend names $name
        dict set commands $name $command
    }
    dict set expected [list $bench $corner $vdd] $figures
}
set results [pool::run $names $commands $jobs {apply {{text} {puts "convergence: $text"}}}]

# Read the figures of a run
# The bench's command.log holds its figures as it printed them, and its
# ngspice times.
proc figures {name} {
    set logs [glob -nocomplain build/convergence/$name/spec/*/*/command.log]
    if {[llength $logs] != 1} {
        return {}
    }
    set channel [open [lindex $logs 0] r]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach {match figure value} [regexp -all -line -inline {^([A-Za-z_]+) = ([-+0-9.eE]+)$} $text] {
        dict set result $figure $value
    }
    set seconds 0.0
    foreach {match value} [regexp -all -inline {took ([0-9.]+) s} $text] {
        set seconds [expr {$seconds + $value}]
    }
    dict set result run_s [format %.0f $seconds]
    return $result
}

# Compare each figure
# signoff sim exits non-zero where a row at the run's supply reads a figure
# that the bench leaves out there, so a run counts as failed only where its
# log holds no figures.
set failed 0
set rows {}
dict for {key names} $expected {
    lassign $key bench corner vdd
    set tag $corner[expr {$vdd eq "" ? "" : " $vdd V"}]
    set suffix $corner[expr {$vdd eq "" ? "" : "_$vdd"}]
    set base [figures ${bench}_normal_$suffix]
    set halved [figures ${bench}_fine_$suffix]
    foreach {control values} [list normal $base fine $halved] {
        if {[dict size $values] <= 1} {
            puts [lindex [dict get $results ${bench}_${control}_$suffix] 1]
            puts "convergence: $bench ($control) at $tag printed no figures"
            set failed 1
        }
    }
    foreach name $names {
        set limit [dict get $limits $name]
        if {![dict exists $base $name] || ![dict exists $halved $name]} {
            puts "convergence: $bench at $tag printed no $name"
            set failed 1
            continue
        }
        set change [expr {abs([dict get $halved $name] - [dict get $base $name])}]
        set verdict [expr {$change <= $limit && ($limit > 0 || $change == 0) ? "converged" : "MOVED"}]
        if {$verdict ne "converged"} {set failed 1}
        lappend rows [format "%-10s %-14s %-20s %12s %12s %10.4g %s" $bench $tag $name \
            [dict get $base $name] [dict get $halved $name] $change $verdict]
    }
    if {[dict exists $base run_s] && [dict exists $halved run_s]} {
        lappend rows [format "%-10s %-14s %-20s %12s %12s" $bench $tag run_s [dict get $base run_s] [dict get $halved run_s]]
    }
}

# Print the table
puts [format "%-10s %-14s %-20s %12s %12s %10s" bench where figure normal halved change]
puts [join $rows \n]
if {$failed} {
    puts "convergence: FAILED"
    exit 1
}
puts "convergence: every figure converged"
