# Block benches at the crossing corners

set corners {ss_cold_1v4 ff_hot_1v1 ss_res_low_cap_high ff_res_high_cap_low}

# Runs: label, bench, configuration, corners, extra options
# The pump's own row holds it at a 1.1 V input, which at the two 1.4 V
# crossings repeats ss_cold and ff_hot, so pump_1v4 also runs it at 1.4 V.
set runs {
    trim       trim       sweeps/crossings.toml      all {}
    comparator comparator sweeps/crossings.toml      all {}
    pump       pump       sweeps/crossings_pump.toml all {}
    pump_1v4   pump       sweeps/crossings_pump.toml {ss_cold_1v4 ff_res_high_cap_low} {--at vdd=1.4}
    drivers    drivers    sweeps/crossings.toml      all {}
    precharge  precharge  sweeps/crossings.toml      all {}
}
set jobs 3
set top build/crossings

# Read the options
foreach {option value} $argv {
    switch -- $option {
        -jobs {
            if {![string is integer -strict $value] || $value < 1 || $value > 3} {
                puts stderr "crossings: -jobs takes 1 to 3"
                exit 2
            }
            set jobs $value
        }
        default {
            puts stderr "usage: tclsh scripts/crossings.tcl ?-jobs 1..3?"
            exit 2
        }
    }
}

# Queue every run, longest benches first
set queue {}
foreach {label bench config where extra} $runs {
    if {$where eq "all"} {
        set where $corners
    }
    set corners_of($label) $where
    foreach corner $where {
        lappend queue [list $label $bench $config $corner $extra]
    }
}
set total [llength $queue]
set running 0
set finished 0
set failed 0
set missed 0
array set result {}

# Start the next queued run
proc start_next {} {
    global queue running top
    if {[llength $queue] == 0} return
    lassign [lindex $queue 0] label bench config corner extra
    set queue [lrange $queue 1 end]
    set out $top/${label}_$corner
    puts "crossings: starting $label at $corner"
    set command [concat [list signoff sim $config $bench --corner $corner --out $out -j 1] $extra]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $label $bench $corner $out [clock seconds]]
    incr running
    set ::output($channel) ""
}

# Gather the output of a run until it ends
proc collect {channel label bench corner out started} {
    global output
    append output($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel}]} {
        set status failed
    }
    finish $label $bench $corner $out $output($channel) $status [expr {[clock seconds] - $started}]
    unset output($channel)
    incr ::running -1
    start_next
    if {$::running == 0} {
        set ::done 1
    }
}

# Read the conditions that each simulation ran at
# The first line of every deck that signoff writes names its process,
# supply, temperature and passives, so a row that overrides the supply
# shows here.
proc conditions {out bench} {
    set found {}
    foreach deck [lsort [glob -nocomplain $out/spec/$bench/*/run.sp]] {
        set channel [open $deck r]
        set line [gets $channel]
        close $channel
        regsub {^\* run at } $line {} line
        lappend found $line
    }
    return $found
}

# Record and print the figures and verdicts of a finished run
proc finish {label bench corner out text status seconds} {
    global result failed missed finished total
    incr finished
    set figures {}
    set rows {}
    set misses 0
    foreach line [split $text \n] {
        if {[regexp "^$bench \[^:\]*: (.*)\$" $line -> list]} {
            foreach {-> name value} [regexp -all -inline {([A-Za-z_0-9]+)=([-+0-9.eE]+|nan|inf)} $list] {
                lappend figures $name $value
            }
        } elseif {[regexp {^row ([A-Za-z_0-9]+), ([^:]+): (.*)$} $line -> row verdict detail]} {
            lappend rows [list $row $verdict $detail]
            if {![string match "met*" $verdict]} {
                incr misses
            }
        }
    }

    # Tell a missed row from a run that failed
    # signoff sim also exits non-zero when a row is missed.
    incr missed $misses
    if {[llength $figures] == 0 || ($status ne "ok" && $misses == 0)} {
        set status failed
        incr failed
    } elseif {$misses > 0} {
        set status missed
    }
    set result($label,$corner) [dict create status $status seconds $seconds \
        figures $figures rows $rows conditions [conditions $out $bench]]

    puts "crossings: $label at $corner $status in $seconds s ($finished of $total)"
    foreach line [split [string trimright $text] \n] {
        puts "    $line"
    }
}

# Write the summary table
proc summary {path} {
    global runs result corners_of
    set lines {}
    foreach {label bench config where extra} $runs {
        set where $corners_of($label)
        lappend lines [string trimright "$label: $bench of $config $extra"]
        set names {}
        foreach corner $where {
            foreach {name value} [dict get $result($label,$corner) figures] {
                if {$name ni $names} {lappend names $name}
            }
        }
        lappend lines [format "  %-22s %s" figure [join [lmap c $where {format %-20s $c}] " "]]
        foreach name $names {
            set values {}
            foreach corner $where {
                set figures [dict get $result($label,$corner) figures]
                lappend values [format %-20s [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]]
            }
            lappend lines [format "  %-22s %s" $name [join $values " "]]
        }
        foreach corner $where {
            set run $result($label,$corner)
            set conditions [join [dict get $run conditions] {; }]
            if {$conditions eq ""} {
                set conditions "no deck written"
            }
            lappend lines "  $corner: [dict get $run status] in [dict get $run seconds] s, run at $conditions"
            foreach row [dict get $run rows] {
                lassign $row name verdict detail
                lappend lines "    row $name, $verdict: $detail"
            }
        }
        lappend lines ""
    }
    set channel [open $path w]
    puts $channel [string trimright [join $lines \n]]
    close $channel
}

# Run the queue
# A failed run or a missed row fails the script, after the summary is written.
file mkdir $top
set started [clock seconds]
puts "crossings: $total runs, $jobs at once"
for {set k 0} {$k < $jobs} {incr k} {
    start_next
}
vwait done

summary $top/summary.txt
puts "crossings: [expr {[clock seconds] - $started}] s in all, summary in $top/summary.txt"
if {$failed || $missed} {
    puts "crossings: runs failed $failed, rows missed $missed"
    exit 1
}
puts "crossings: every run finished and every row was met"
