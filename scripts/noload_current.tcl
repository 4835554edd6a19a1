# No-load input current over corners and temperature

# Runs the quiescent bench (sweeps/noload.toml) at every corner and at
# 0 C, 27 C and 70 C, all at 1.2 V and in the low range, and prints the
# input current with its domains. A run that fails, or prints no current,
# fails the script.

source [file join [file dirname [info script]] pool.tcl]

set corners {tt ss_cold ff_hot}
set temperatures {0 27 70}
set supply 1.2
set jobs 2
foreach {option value} $argv {
    switch -- $option {
        -corners {set corners $value}
        -temperatures {set temperatures $value}
        -jobs {set jobs $value}
        default {
            puts stderr "noload_current: unknown option $option (options: -corners -temperatures -jobs)"
            exit 2
        }
    }
}

# Start every run
set runs {}
set commands [dict create]
foreach corner $corners {
    foreach temperature $temperatures {
        set name ${corner}_$temperature
        lappend runs $name
        dict set commands $name [list signoff sim sweeps/noload.toml noload_current --corner $corner \
            --at vdd=$supply --at temp=$temperature --samples 0 --out build/noload_current/$name]
    }
}
set results [pool::run $runs $commands $jobs {apply {{text} {puts "noload_current: $text"}}}]

# Print the table
set names {input_ua vin_domain_ua vout_domain_ua core_ua intervals}
set failed 0
set lines [list [format "%-8s %5s %10s %10s %10s %10s %9s %8s" corner temp input_ua vin_ua vout_ua core_ua intervals run_s]]
foreach corner $corners {
    foreach temperature $temperatures {
        set name ${corner}_$temperature
        lassign [dict get $results $name] status output
        set figures [pool::figures $output]
        set missing [lmap figure $names {if {[dict exists $figures $figure]} continue; set figure}]
        if {$status || [llength $missing]} {
            puts $output
            puts "noload_current: $corner at $temperature C failed"
            set failed 1
            lappend lines [format "%-8s %5s %s" $corner $temperature "failed, see build/noload_current/$name"]
            continue
        }
        lappend lines [format "%-8s %5s %10.3f %10.3f %10.3f %10.3f %9d %8s" $corner $temperature \
            {*}[lmap figure $names {dict get $figures $figure}] [pool::ngspice_seconds build/noload_current/$name]]
    }
}
file mkdir build/noload_current
set channel [open build/noload_current/table.txt w]
puts $channel [join $lines \n]
close $channel
puts [join $lines \n]
if {$failed} {
    puts "noload_current: FAILED"
    exit 1
}
puts "noload_current: every run gave its current, table in build/noload_current/table.txt"
