# mosdub no-load mean against a full-length run

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set range [expr {"-low" in $argv ? 0 : 1}]
set options [dict merge [bench::step_options] [dict create vin $vdd code 0 range $range saves [bench::case_saves]]]

# Find the trip level under full load
set load [expr {$range ? 150e-6 : 20e-6}]
set full [bench::case_figures [bench::run check_full [dict merge $options [dict create load $load vstart 1.80 stop 4u]]] $load]

# Take the short no-load mean as the benches do
set start [format %.4f [expr {[dict get $full pump_level] + 0.005}]]
set short [bench::case_figures [bench::run check_short [dict merge $options [dict create pull 20e-6 vstart $start stop 3.5u]]] 0]

# Run with no load until several packets have settled
# The output starts 2 mV below the trip level, so the first packet comes at
# once and the rest follow at the rate of the output's own loads.
set start [format %.4f [expr {[dict get $short trip] - 0.002}]]
set table [bench::run check_long [dict merge $options [dict create vstart $start stop 60u]]]
set times [measure::column $table time]
set vout [measure::column $table vout]
set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
set packets [measure::crossings $times [measure::column $table phase_a] $level both]
lassign [measure::settled_window $times $vout $packets $bench::decision_period 10] from to
set long [measure::window_mean $times $vout $from $to]
bench::say [format "long run: %d packets, window %.2f us to %.2f us" [llength $packets] [expr {1e6 * $from}] [expr {1e6 * $to}]]

# Print the figures
measure::figure short_mean_v [dict get $short mean] %.5f
measure::figure long_mean_v $long %.5f
measure::figure difference_mv [expr {1e3 * ([dict get $short mean] - $long)}]
