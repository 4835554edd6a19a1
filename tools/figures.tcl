# mosdub bench figures

source [file join [file dirname [info script]] measure.tcl]

# Locate the run folder
proc run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "figures: SIGNOFF_DIR does not name a run folder"
    }
    return $::env(SIGNOFF_DIR)
}

# Read the threshold of every trim code
proc read_thresholds {path} {
    if {![file readable $path]} {
        error "figures: no thresholds at $path"
    }
    set channel [open $path r]
    set thresholds [dict create]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 3 || [lindex $line 0] ne "threshold"
                || ![string is integer -strict [lindex $line 1]]
                || ![string is double -strict [lindex $line 2]]} {
            close $channel
            error "figures: unreadable threshold line '$line'"
        }
        dict set thresholds [lindex $line 1] [lindex $line 2]
    }
    close $channel
    return $thresholds
}

# Trim bench
proc trim {} {
    set thresholds [read_thresholds [file join [run_folder] thresholds.txt]]
    set result [measure::trim_figures $thresholds 1.800]
    measure::figure step_max_mv [expr {1e3 * [dict get $result step_max]}]
    measure::figure step_min_mv [expr {1e3 * [dict get $result step_min]}]
    measure::figure span_min_mv [expr {1e3 * [dict get $result span_min]}]
    measure::figure centre_error_mv [expr {1e3 * abs([dict get $result centre_error])}]
}

# Decision period, one TICKD at 5 MHz CLK
set decision_period 100e-9

# Terminal pairs of the core devices
# Gates sit on the partner flying node (and on VOUT or a flying node for the
# n-well switches), so these pairs cover every gate-to-source, gate-to-drain
# and gate-to-body voltage of a slice.
set core_pairs {
    {flya1 flya2} {flya1 vin} {flya2 vin} {flya1 vout} {flya2 vout}
    {flya2 nwa1} {flya1 nwa2} {vout nwa1} {vout nwa2} {flya1 nwa1} {flya2 nwa2}
    {flyb1 flyb2} {flyb1 vin} {flyb2 vin} {flyb1 vout} {flyb2 vout}
    {flyb2 nwb1} {flyb1 nwb2} {vout nwb1} {vout nwb2} {flyb1 nwb1} {flyb2 nwb2}
}

# Function bench
# The error is the mean output over whole packet intervals less 1.800 V,
# worst of the four cases. At no load the window holds only settled
# intervals, so the start-up burst and its overshoot are left out.
proc function {} {
    set errors {}
    set stresses {}
    set bursts {}
    foreach record {function_high_noload function_high_full function_low_noload function_low_full} {
        puts stderr "function: reading $record"
        set table [measure::read_table [file join [run_folder] $record.txt]]
        set times [measure::column $table time]
        set vin [measure::column $table vin]
        set level [expr {0.5 * [lindex $vin end]}]
        set packets [measure::packet_times $times [measure::column $table phase] $level 0.0]
        set vout [measure::column $table vout]
        set regulating [measure::regulating_packets $packets $::decision_period]
        if {[string match *noload $record]} {
            set window [measure::settled_window $times $vout $packets $::decision_period 10]
        } else {
            set window [measure::packet_window $regulating]
        }
        set mean [measure::window_mean $times $vout {*}$window]
        lappend errors [expr {1e3 * ($mean - 1.800)}]
        lappend stresses [measure::stress $table $::core_pairs]
        lappend bursts [measure::longest_burst $regulating $::decision_period]
        puts stderr [format "function: %s mean %.4f V from %.2f us to %.2f us" $record $mean [expr {1e6 * [lindex $window 0]}] [expr {1e6 * [lindex $window end]}]]
    }
    measure::figure error_mv [expr {abs([measure::worst $errors])}]
    measure::figure stress_max_v [measure::largest $stresses]
    measure::figure packets_max [measure::largest $bursts] %d
}

# Quiescent bench
# Currents are averaged over whole settled intervals, so the start-up burst
# and any partial interval are left out. The VIN domain is every
# VIN-powered circuit but the core, the VOUT domain everything on VOUT but
# the output capacitor.
proc quiescent {} {
    set table [measure::read_table [file join [run_folder] quiescent.txt]]
    set times [measure::column $table time]
    set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
    set packets [measure::packet_times $times [measure::column $table phase] $level 0.0]
    lassign [measure::settled_window $times [measure::column $table vout] $packets $::decision_period 10] start stop
    puts stderr [format "quiescent: settled window from %.2f us to %.2f us" [expr {$start * 1e6}] [expr {$stop * 1e6}]]
    foreach name {input drivers pump logic vin_sense vout_sense} {
        set mean($name) [measure::window_mean $times [measure::column $table $name] $start $stop]
    }
    measure::figure input_ua [expr {1e6 * $mean(input)}]
    measure::figure vin_domain_ua [expr {1e6 * ($mean(drivers) + $mean(logic) + $mean(vin_sense))}]
    measure::figure vout_domain_ua [expr {1e6 * $mean(vout_sense)}]
    measure::figure core_ua [expr {1e6 * $mean(pump)}]
}

# Dispatch
set command [lindex $argv 0]
if {[info commands $command] eq "" || $command in {run_folder read_thresholds set}} {
    puts stderr "figures: unknown bench '$command'"
    exit 2
}
if {[catch {$command {*}[lrange $argv 1 end]} message]} {
    puts stderr $message
    exit 1
}
