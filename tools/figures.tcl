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

# Decision period, one TICKD at 5 MHz CLK
set decision_period 100e-9

# End of the enable sequence
# EN rises at 200 ns, and the synchroniser, the precharge and its end take
# a TICKD each, so no decision before 450 ns comes from the comparator.
set enable_settle 450e-9

# Quiescent bench
# The run holds a 20 uA pull on the output, so the currents with no load
# are built from its holding and pumping decisions
# (measure::noload_currents). The VIN domain is every VIN-powered circuit
# but the core, the VOUT domain everything on VOUT but the output
# capacitor.
proc quiescent {} {
    set table [measure::read_table [file join [run_folder] quiescent.txt]]
    set times [measure::column $table time]
    set vout [measure::column $table vout]
    set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
    set flips [measure::crossings $times [measure::column $table phase] $level both]
    set strobes [measure::crossings $times [measure::column $table tick] $level rise]
    set decisions [measure::decisions $times $vout $strobes $flips]
    set currents [dict create]
    foreach name {input drivers pump pump_out logic vin_sense vout_sense} {
        dict set currents $name [measure::column $table $name]
    }
    set result [measure::noload_currents $times $currents $decisions pump_out vout_sense $::enable_settle]
    puts stderr [format "quiescent: %.1f pC a packet, %.1f packets a millisecond with no load" \
        [expr {1e12 * [dict get $result packet]}] [expr {1e-3 * [dict get $result rate]}]]
    measure::figure input_ua [expr {1e6 * [dict get $result input]}]
    measure::figure vin_domain_ua [expr {1e6 * ([dict get $result drivers] + [dict get $result logic] + [dict get $result vin_sense])}]
    measure::figure vout_domain_ua [expr {1e6 * [dict get $result vout_sense]}]
    measure::figure core_ua [expr {1e6 * [dict get $result pump]}]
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
