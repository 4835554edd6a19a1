# Step-control check of the records outside CI

# Repeats each transistor record that the datasheet and doc/model.rst give,
# but that CI does not make, with the step control halved, and compares
# every figure with its record against the limits of the convergence study.
# The records are those of make schematic-records, make curves and make
# model-records, which must have run first. Eight runs go at once, each in
# a folder of its own under build/fine.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build fine]
file mkdir $folder
set jobs 8
set supplies {tt 1.2 ss_cold 1.1 ff_hot 1.4}

# Limits of each kind of figure
proc limit {name} {
    switch -glob -- $name {
        mean_*_v {return 0.0005}
        error_mv - error_untrimmed_mv {return 0.5}
        ripple_*mv {return 1.0}
        efficiency_* {return 0.3}
        agreement_pp {return 0.3}
        code {return 0}
        default {return ""}
    }
}

# Say what the script is doing
proc say {text} {
    puts stderr "fine_records: $text"
}

# Read the figures of a bench's summary line
proc figures {text pattern} {
    if {![regexp -line "^$pattern\[^:\]*: (.*)\$" $text -> line]} {
        error "fine_records: no line of figures for '$pattern'"
    }
    set result [dict create]
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set result $name $value
    }
    return $result
}

# Read the figures that a bench printed in its run folder
# A bench that failed printed none, and fails the study.
proc printed {out} {
    set logs [glob -nocomplain [file join $out spec * * command.log]]
    if {[llength $logs] != 1} {
        error "[llength $logs] command logs in $out"
    }
    set text [slurp [lindex $logs 0]]
    set result [dict create]
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    if {![dict size $result]} {
        regexp -line {^bench: .*$} $text reason
        error "no figures, [expr {[info exists reason] ? $reason : "see its command.log"}]"
    }
    return $result
}

# Read a file
proc slurp {path} {
    if {![file readable $path]} {
        error "fine_records: no record at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# List the runs with their records
# Each run is a name, the arguments of signoff sim, and the figures of the
# record that it repeats.
set runs {}
set schematic [slurp [file join $root build schematic records.txt]]
foreach corner {tt ss_cold ff_hot} {
    foreach vdd {1.1 1.2 1.4} {
        lappend runs [list regulation_${corner}_$vdd \
            [list regulation_fine --corner $corner --schematic --samples 0 --at vdd=$vdd] \
            [figures $schematic "regulation $corner $vdd"]]
    }
    foreach range {high low} {
        set record [slurp [file join $root build datasheet load_sweep_${range}_$corner.out]]
        lappend runs [list load_${range}_$corner \
            [list load_sweep_${range}_fine --corner $corner --samples 0] \
            [figures $record "load_sweep_$range $corner"]]
    }
    set record [slurp [file join $root build model records bench_$corner.txt]]
    lappend runs [list model_$corner \
        [list model_fine --corner $corner --at vdd=[dict get $supplies $corner]] \
        [figures $record "model_agreement $corner"]]
}
foreach {vdd tag} {1.1 1v1 1.3 1v3 1.4 1v4} {
    set record [slurp [file join $root build datasheet input_sweep_tt_$tag.out]]
    lappend runs [list input_tt_$vdd \
        [list input_sweep_fine --corner tt --samples 0 --at vdd=$vdd] \
        [figures $record "input_sweep tt"]]
}

# Run, or only compare the runs of an earlier call
# -only NAMES runs some of the runs again before the comparison, and -jobs
# sets how many go at once. Each run's figures are read from the
# command.log of its bench, so that -compare can read them again.
set results [dict create]
set failures {}
set only [lindex $argv [expr {[lsearch -exact $argv -only] + 1}]]
if {"-jobs" in $argv} {
    set jobs [lindex $argv [expr {[lsearch -exact $argv -jobs] + 1}]]
}
if {"-compare" ni $argv} {
    source [file join $root scripts pool.tcl]
    set names {}
    set commands [dict create]
    foreach run $runs {
        lassign $run name arguments
        if {"-only" in $argv && $name ni $only} continue
        lappend names $name
        dict set commands $name [list signoff sim [file join $root sweeps convergence.toml] {*}$arguments \
            --out [file join $folder $name]]
    }
    pool::run $names $commands $jobs say
}
foreach run $runs {
    lassign $run name arguments
    if {[catch {printed [file join $folder $name]} found]} {
        lappend failures "$name: $found"
    } else {
        dict set results $name $found
    }
}

# Compare every figure with its record
set rows {}
set moved 0
foreach run $runs {
    lassign $run name arguments record
    if {![dict exists $results $name]} continue
    set halved [dict get $results $name]
    dict for {figure value} $record {
        set bound [limit $figure]
        if {$bound eq ""} continue
        if {![dict exists $halved $figure]} {
            lappend failures "$name: the halved run printed no $figure"
            continue
        }
        set change [expr {abs([dict get $halved $figure] - $value)}]
        set verdict [expr {$change <= $bound ? "converged" : "MOVED"}]
        if {$verdict eq "MOVED"} {
            set moved 1
        }
        lappend rows [format "%-22s %-26s %12s %12s %10.4g %s" $name $figure $value [dict get $halved $figure] $change $verdict]
    }
}
set channel [open [file join $folder records.txt] w]
puts $channel [format "%-22s %-26s %12s %12s %10s" run figure record halved change]
puts $channel [join $rows \n]
close $channel
puts [format "%-22s %-26s %12s %12s %10s" run figure record halved change]
puts [join $rows \n]
if {[llength $failures]} {
    error "fine_records: [join $failures {; }]"
}
if {$moved} {
    puts "fine_records: a figure moved by more than its limit"
    exit 1
}
puts "fine_records: every figure converged"
