# mosdub bench figures

source [file join [file dirname [info script]] measure.tcl]

# Locate the run folder
proc run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "figures: SIGNOFF_DIR does not name a run folder"
    }
    return $::env(SIGNOFF_DIR)
}

# Trim bench
proc trim {} {
    set thresholds [measure::read_thresholds [file join [run_folder] thresholds.txt]]
    set result [measure::trim_figures $thresholds 1.800]
    measure::figure step_max_mv [expr {1e3 * [dict get $result step_max]}]
    measure::figure step_min_mv [expr {1e3 * [dict get $result step_min]}]
    measure::figure span_min_mv [expr {1e3 * [dict get $result span_min]}]
    measure::figure centre_error_mv [expr {1e3 * abs([dict get $result centre_error])}]
}

# Dispatch
set command [lindex $argv 0]
if {[info commands $command] eq "" || $command in {run_folder set}} {
    puts stderr "figures: unknown bench '$command'"
    exit 2
}
if {[catch {$command {*}[lrange $argv 1 end]} message]} {
    puts stderr $message
    exit 1
}
