# ctrl as event cells against transistors

# Runs the regulation bench as signoff/mosdub.toml runs it (ctrl as event
# cells at 1.1 V and 1.4 V) and with ctrl on transistors everywhere
# (sweeps/ctrl_events.toml), at every corner and both supplies, and compares
# every figure against the convergence limits of doc/convergence.rst. A
# figure that moves by more than its limit, or a run that fails, fails the
# check (make ctrl-events-check).

source [file join [file dirname [info script]] pool.tcl]

set limits {
    mean_high_full_v 0.0005 mean_high_noload_v 0.0005 mean_low_full_v 0.0005 mean_low_noload_v 0.0005
    error_mv 0.5 error_untrimmed_mv 0.5 ripple_mv 1.0 code 0
}
set corners {tt ss_cold ff_hot}
set supplies {1.1 1.4}
set jobs 4
set samples 2
set simulate 1
foreach {option value} $argv {
    switch -- $option {
        -simulate {set simulate $value}
        -corners {set corners $value}
        -supplies {set supplies $value}
        -jobs {set jobs $value}
        -samples {set samples $value}
        default {
            puts stderr "ctrl_events_check: unknown option $option (options: -corners -supplies -jobs -samples -simulate)"
            exit 2
        }
    }
}

# Start every run
# Mismatch samples run at tt and the lowest supply only, as a spot check of
# the sample runs. signoff takes no count of one.
set runs {}
set commands [dict create]
foreach corner $corners {
    foreach vdd $supplies {
        set count [expr {$corner eq "tt" && $vdd eq [lindex $supplies 0] ? $samples : 0}]
        foreach {kind config bench} {events signoff/mosdub.toml regulation transistors sweeps/ctrl_events.toml regulation_transistors} {
            set name ${kind}_${corner}_$vdd
            lappend runs $name
            dict set commands $name [list signoff sim $config $bench --corner $corner --at vdd=$vdd \
                --samples $count --out build/ctrl_events/$name]
        }
        # Run the nominal case of the transistor bench on its own
        # signoff runs only the samples of a bench that no row reads.
        if {$count > 0} {
            set name transistors_${corner}_${vdd}_nominal
            lappend runs $name
            dict set commands $name [list signoff sim sweeps/ctrl_events.toml regulation_transistors --corner $corner \
                --at vdd=$vdd --samples 0 --out build/ctrl_events/$name]
        }
    }
}
# Run them, or with -simulate 0 read the runs already made
# signoff sim with --at judges every row at that supply, so the efficiency
# rows, which read 1.2 V only, show as not measured and the run exits
# non-zero. The figures are read from the bench's own logs instead.
if {$simulate} {
    pool::run $runs $commands $jobs {apply {{text} {puts "ctrl_events_check: $text"}}}
}

# Read the figures of every folder of a run
# Each folder's command.log holds the figures as the bench printed them.
proc figures {run} {
    set result [dict create]
    foreach log [lsort [glob -nocomplain build/ctrl_events/$run/spec/*/*/command.log build/ctrl_events/${run}_nominal/spec/*/*/command.log]] {
        set folder [file tail [file dirname $log]]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach {match name value} [regexp -all -line -inline {^([A-Za-z_]+) = ([-+0-9.eE]+)$} $text] {
            dict set result $folder $name $value
        }
    }
    return $result
}

# Compare each figure
set failed 0
puts [format "%-10s %-6s %-14s %-22s %12s %12s %10s %8s" corner vdd folder figure events transistors change limit]
foreach corner $corners {
    foreach vdd $supplies {
        set both [dict create]
        foreach kind {events transistors} {
            set values [figures ${kind}_${corner}_$vdd]
            if {[dict size $values] == 0} {
                puts "ctrl_events_check: $kind at $corner and $vdd V printed no figures"
                set failed 1
                continue
            }
            dict for {folder figures} $values {
                foreach name {mean_high_full_v mean_high_noload_v mean_low_full_v mean_low_noload_v code} {
                    if {![dict exists $figures $name]} {
                        puts "ctrl_events_check: $kind at $corner and $vdd V, folder $folder, printed no $name"
                        set failed 1
                    }
                }
            }
            dict set both $kind $values
        }
        if {[dict size $both] < 2} continue
        dict for {folder values} [dict get $both transistors] {
            if {![dict exists $both events $folder]} {
                puts "ctrl_events_check: the events run at $corner and $vdd V has no folder $folder"
                set failed 1
                continue
            }
            dict for {name limit} $limits {
                if {![dict exists $values $name]} continue
                if {![dict exists $both events $folder $name]} {
                    puts "ctrl_events_check: $folder at $vdd V printed $name on transistors only"
                    set failed 1
                    continue
                }
                set event [dict get $both events $folder $name]
                set transistor [dict get $values $name]
                set change [expr {$event - $transistor}]
                set verdict ""
                if {abs($change) > $limit + 1e-12} {
                    set verdict " over"
                    set failed 1
                }
                puts [format "%-10s %-6s %-14s %-22s %12.5f %12.5f %10.5f %8s%s" $corner $vdd $folder $name \
                    $event $transistor $change $limit $verdict]
            }
        }
    }
}
if {$failed} {
    puts "ctrl_events_check: FAILED"
    exit 1
}
puts "ctrl_events_check: every figure within its limit"
