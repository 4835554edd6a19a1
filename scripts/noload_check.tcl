# No-load means against full-length runs

# Runs benches/noload_check.tcl (sweeps/convergence.toml) in both ranges at
# every corner and at 1.1 V and 1.4 V, and prints the short case's mean, the
# full-length run's mean, their difference and the full-length run's input
# current. A difference beyond the limit of a mean in the convergence study,
# or a run that fails, fails the check.

source [file join [file dirname [info script]] pool.tcl]

set limit_mv 0.5
set corners {tt ss_cold ff_hot}
set supplies {1.1 1.4}
set ranges {low high}
set jobs 2
foreach {option value} $argv {
    switch -- $option {
        -corners {set corners $value}
        -supplies {set supplies $value}
        -ranges {set ranges $value}
        -jobs {set jobs $value}
        default {
            puts stderr "noload_check: unknown option $option (options: -corners -supplies -ranges -jobs)"
            exit 2
        }
    }
}

# Start every run
# The low range goes first, because its runs are the shorter.
set runs {}
set commands [dict create]
foreach range $ranges {
    set bench [expr {$range eq "low" ? "noload_check_low" : "noload_check"}]
    foreach corner $corners {
        foreach vdd $supplies {
            set name ${range}_${corner}_$vdd
            lappend runs $name
            dict set commands $name [list signoff sim sweeps/convergence.toml $bench --corner $corner \
                --at vdd=$vdd --samples 0 --out build/noload/$name]
        }
    }
}
set results [pool::run $runs $commands $jobs {apply {{text} {puts "noload_check: $text"}}}]

# Print the table
set names {short_mean_v long_mean_v difference_mv input_ua intervals interval_us}
set failed 0
set lines [list [format "%-5s %-8s %4s %10s %10s %10s %9s %9s %11s %9s %7s" \
    range corner vdd short_v long_v diff_mv input_ua intervals interval_us run_s verdict]]
foreach name $runs {
    lassign [split $name _] range
    regexp {^[a-z]+_(.+)_([0-9.]+)$} $name -> corner vdd
    lassign [dict get $results $name] status output
    set figures [pool::figures $output]
    set missing [lmap figure $names {if {[dict exists $figures $figure]} continue; set figure}]
    if {$status || [llength $missing]} {
        puts $output
        puts "noload_check: $range range at $corner and $vdd V failed"
        set failed 1
        lappend lines [format "%-5s %-8s %4s %s" $range $corner $vdd "failed, see build/noload/$name"]
        continue
    }
    set verdict [expr {abs([dict get $figures difference_mv]) <= $limit_mv ? "agrees" : "DIFFERS"}]
    if {$verdict ne "agrees"} {
        set failed 1
    }
    lappend lines [format "%-5s %-8s %4s %10.5f %10.5f %10.2f %9.3f %9d %11.2f %9s %7s" $range $corner $vdd \
        {*}[lmap figure $names {dict get $figures $figure}] [pool::ngspice_seconds build/noload/$name] $verdict]
}
file mkdir build/noload
set channel [open build/noload/table.txt w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
if {$failed} {
    puts "noload_check: FAILED, a run failed or a short mean differs by more than $limit_mv mV"
    exit 1
}
puts "noload_check: every short mean agrees within $limit_mv mV, table in build/noload/table.txt"
