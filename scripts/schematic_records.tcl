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

# Run them four at a time
source [file join $root scripts pool.tcl]
set commands [dict create]
foreach run $runs {
    lassign $run bench corner vdd
    dict set commands $run [list signoff sim [file join $root signoff mosdub.toml] $bench --corner $corner \
        --schematic --samples 0 --at vdd=$vdd --out [file join $folder ${bench}_${corner}_$vdd]]
}
set outcomes [pool::run $runs $commands $jobs say]

# Write the records
# signoff sim exits 1 at one supply, because the rows of the other supplies
# are not measured there, so a run counts when its bench printed its
# figure line. A bench that fails prints none.
set failures {}
set channel [open [file join $folder records.txt] w]
puts $channel "Schematic records, every block from its schematic, one run a line"
foreach run $runs {
    lassign $run bench corner vdd
    lassign [dict get $outcomes $run] status text
    if {[regexp -line "^$bench $corner\[^:\]*: (.*)\$" $text -> line]} {
        puts $channel "$run: $line"
    } else {
        puts $channel "$run: FAILED"
        lappend failures $run
    }
}
close $channel
say "records in [file join $folder records.txt]"
if {[llength $failures]} {
    error "schematic_records: [join $failures {; }] failed"
}
