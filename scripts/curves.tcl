# Datasheet curve runs

# Each run is one bench at one corner in a folder of its own under
# build/datasheet, with signoff's printed output beside it as NAME.out.
set folder build/datasheet
set jobs 4
set only {}
foreach {option value} $argv {
    switch -- $option {
        -jobs {set jobs $value}
        -only {set only $value}
        default {
            puts stderr "curves: unknown option $option (options: -jobs N, -only {RUN ...})"
            exit 2
        }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    puts stderr "curves: -jobs takes a positive count, not '$jobs'"
    exit 2
}

# List the runs, longest first
# The input sweep takes its 1.2 V point from load_sweep_high_tt, which runs
# the same case at tt's own supply.
set runs {}
foreach corner {ss_cold tt ff_hot} {
    lappend runs load_sweep_low_$corner [list sweeps/datasheet.toml load_sweep_low --corner $corner]
}
foreach corner {ss_cold tt ff_hot} {
    lappend runs load_sweep_high_$corner [list sweeps/datasheet.toml load_sweep_high --corner $corner]
}
foreach corner {ss_cold tt ff_hot} {
    lappend runs startup_$corner [list signoff/mosdub.toml startup --corner $corner --at vdd=1.1]
}
foreach vdd {1.1 1.3 1.4} {
    lappend runs input_sweep_tt_[string map {. v} $vdd] [list sweeps/datasheet.toml input_sweep --corner tt --at vdd=$vdd]
}
foreach corner {ss_cold tt ff_hot} {
    lappend runs trim_$corner [list signoff/mosdub.toml trim --corner $corner]
}
if {[llength $only]} {
    foreach name $only {
        if {![dict exists $runs $name]} {
            puts stderr "curves: no run named $name (runs: [dict keys $runs])"
            exit 2
        }
    }
    set runs [dict filter $runs script {name arguments} {expr {$name in $only}}]
}

# Start one run
# The trim deck appends to thresholds.txt, so each run starts from an
# empty folder.
proc start {name} {
    global folder runs running started logs
    set out [file join $folder $name]
    file delete -force $out
    file mkdir $folder
    set command [concat signoff sim [dict get $runs $name] --samples 0 --out $out]
    puts "curves: starting $name ([join $command])"
    set logs($name) [open [file join $folder $name.out] w]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list finish $name $channel]
    dict set running $name $channel
    set started($name) [clock seconds]
}

# Close a finished run and start the next
proc finish {name channel} {
    global running failed started done logs
    puts -nonewline $logs($name) [read $channel]
    if {![eof $channel]} return
    close $logs($name)
    fconfigure $channel -blocking 1
    set minutes [expr {([clock seconds] - $started($name)) / 60.0}]
    if {[catch {close $channel}]} {
        lappend failed $name
        puts [format "curves: %s FAILED after %.1f min, see build/datasheet/%s.out" $name $minutes $name]
    } else {
        puts [format "curves: %s done in %.1f min" $name $minutes]
    }
    dict unset running $name
    fill
    if {[dict size $running] == 0} {
        set done 1
    }
}

# Keep the job count running
proc fill {} {
    global running waiting jobs
    while {[dict size $running] < $jobs && [llength $waiting] > 0} {
        set waiting [lassign $waiting name]
        start $name
    }
}

# Run every listed bench
set running [dict create]
set waiting [dict keys $runs]
set failed {}
set done 0
puts "curves: [llength $waiting] runs, $jobs at once"
fill
vwait done

# Report the runs that failed
if {[llength $failed]} {
    puts "curves: FAILED runs: [join $failed {, }]"
    exit 1
}
puts "curves: every run finished"
