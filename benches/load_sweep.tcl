# mosdub load sweep bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]

# Stop time of each load
# A light load fires a packet every few microseconds, so its case runs
# longer. Each stop leaves at least two whole packet intervals after the
# first skipped decision at ff_hot, where a packet lifts the output most.
set stops {
    high {150 4u 100 5u 50 8u}
    low {20 7.5u 10 9u 5 14u}
}

# Read the options
set range high
set loads ""
foreach {option value} [lsearch -all -inline -not -exact $argv -fine] {
    switch -- $option {
        -range {set range $value}
        -loads {set loads [split $value ,]}
        default {
            puts stderr "load_sweep: unknown option $option (options: -range high|low, -loads 150,100,50, -fine)"
            exit 2
        }
    }
}
if {![dict exists $stops $range]} {
    puts stderr "load_sweep: unknown range '$range' (high or low)"
    exit 2
}
if {$loads eq ""} {
    set loads [dict keys [dict get $stops $range]]
}
foreach load $loads {
    if {![dict exists $stops $range $load]} {
        puts stderr "load_sweep: no stop time for $load uA in the $range range (have [dict keys [dict get $stops $range]])"
        exit 2
    }
}

# Count the packet intervals in a case's window
proc window_intervals {table} {
    set times [measure::column $table time]
    set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
    set flips [measure::crossings $times [measure::column $table phase_a] $level both]
    return [expr {[llength [measure::regulating_packets $flips $bench::decision_period]] - 1}]
}

# Trim at 1.2 V and 27 C
set trim [bench::trim]
set code [dict get $trim code]

# Run one case a load with the code held
set options [dict merge [bench::step_options] [dict create vin $vdd code $code saves [bench::case_saves]]]
set results [dict create]
set short {}
foreach load $loads {
    set name ${range}_${load}ua
    set case [dict create range [expr {$range eq "high"}] load [expr {$load * 1e-6}] pull 0 \
        vstart 1.80 stop [dict get $stops $range $load]]
    set table [bench::run load_sweep_$name [dict merge $options $case]]
    set figures [bench::case_figures $table [dict get $case load]]
    dict set figures intervals [window_intervals $table]
    bench::say [format "%s mean %.4f V, efficiency %.2f%% over %d packet intervals" $name \
        [dict get $figures mean] [expr {100 * [dict get $figures efficiency]}] [dict get $figures intervals]]
    if {[dict get $figures intervals] < 2} {
        lappend short $name
    }
    dict set results $name $figures
}

# Check that the trim and the cases drew the same mismatch
set witness [bench::same_mismatch $bench::witnesses]

# Print the figures
dict for {name figures} $results {
    measure::figure efficiency_${name}_pct [expr {100 * [dict get $figures efficiency]}]
    measure::figure mean_${name}_v [dict get $figures mean] %.5f
    measure::figure ripple_${name}_mv [expr {1e3 * [dict get $figures ripple]}]
    measure::figure intervals_${name} [dict get $figures intervals] %d
}
measure::figure error_untrimmed_mv [expr {1e3 * abs([dict get $trim untrimmed] - 1.800)}]
measure::figure code $code %d
measure::figure mismatch_witness_mv [expr {1e3 * $witness}]

# Fail a case whose window is too short
# Its figures stand printed above, but a window of one interval can end on
# a packet that started the run off its steady sawtooth.
if {[llength $short] > 0} {
    puts stderr "load_sweep: fewer than two packet intervals in [join $short {, }], lengthen the stop time"
    exit 1
}
