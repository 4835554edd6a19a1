# mosdub schematic records

# The datasheet's schematic column: the regulation and start-up benches with
# every block from its schematic, the pump included, at each corner. Four
# runs go at once, each in a folder of its own, and the figures of every
# run are collected in build/schematic/records.txt.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build schematic]
file mkdir $folder
set jobs 4

# List the runs
set runs {}
foreach corner {tt ss_cold ff_hot} {
    foreach vdd {1.1 1.2 1.4} {
        lappend runs [list regulation $corner $vdd]
    }
    lappend runs [list startup $corner 1.1]
}

# Say what the script is doing
proc say {text} {
    puts stderr "schematic_records: $text"
}

# Start one run in the background
proc start {run} {
    global root folder running
    lassign $run bench corner vdd
    set out [file join $folder ${bench}_${corner}_$vdd]
    say "starting $bench at $corner, $vdd V"
    set channel [open "|signoff sim [file join $root signoff mosdub.toml] $bench --corner $corner --schematic --samples 0 --at vdd=$vdd --out $out 2>@1" r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $run ""]
    fileevent $channel readable [list collect $channel]
}

# Collect a run's output as it comes
proc collect {channel} {
    global running results failures pending
    lassign [dict get $running $channel] run text
    append text [read $channel]
    dict set running $channel [list $run $text]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "$run: $message"
    }
    lassign $run bench corner vdd
    if {[regexp -line "^$bench $corner\[^:\]*: (.*)\$" $text -> line]} {
        dict set results $run $line
        say "finished $bench at $corner, $vdd V"
    } else {
        lappend failures "$run: no figures"
    }
    dict unset running $channel
    if {[llength $pending]} {
        start [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    if {![dict size $running]} {
        set ::done 1
    }
}

set running [dict create]
set results [dict create]
set failures {}
set pending [lrange $runs $jobs end]
foreach run [lrange $runs 0 [expr {$jobs - 1}]] {
    start $run
}
vwait done

# Write the records
set channel [open [file join $folder records.txt] w]
puts $channel "Schematic records, every block from its schematic, one run a line"
foreach run $runs {
    if {[dict exists $results $run]} {
        puts $channel "$run: [dict get $results $run]"
    } else {
        puts $channel "$run: FAILED"
    }
}
close $channel
say "records in [file join $folder records.txt]"
if {[llength $failures]} {
    error "schematic_records: [join $failures {; }]"
}
