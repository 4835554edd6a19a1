# mosdub no-load mean against a full-length run

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] flip_counter.tcl]

set vdd [bench::setting VDD]
set range [expr {"-low" in $argv ? 0 : 1}]
set options [dict merge [bench::step_options] [dict create vin $vdd code 0 range $range saves [bench::case_saves]]]

# Whole intervals of the full-length run
# A high-range packet lasts 25 us to 40 us with no load, so that range
# takes one whole interval and the low range three.
set minimum [expr {$range ? 1 : 3}]

# Longest full-length run
# The run stops at the packet that completes its intervals, so this bounds
# only a run whose packets never come.
set longest [expr {$range ? "150u" : "60u"}]

# Start of the full-length run above the trip level
# The output falls through the enable sequence and a little further, so the
# first packet fires from the trip level.
set start_margin 0.4e-3

# Run the full-load case as the benches do
set load [expr {$range ? 150e-6 : 20e-6}]
set length [expr {$range ? "4u" : "7.5u"}]
set full [bench::case_figures [bench::run check_full [dict merge $options [dict create load $load vstart 1.80 stop $length]]] $load]

# Take the short no-load mean as the benches do
set start [format %.4f [expr {[dict get $full pump_level] + 0.008}]]
set short [bench::case_figures [bench::run check_short [dict merge $options [dict create pull 20e-6 vstart $start stop 3.5u]]] 0]
bench::say [format "short case: trip %.5f V, lift %.3f mV, mean %.5f V" \
    [dict get $short trip] [expr {1e3 * [dict get $short lift]}] [dict get $short mean]]

set flips [expr {$minimum + 1}]

# Run with no load from just above the trip level
set start [format %.5f [expr {[dict get $short trip] + $start_margin}]]
set saves [concat [bench::case_saves] {flips v(flips)}]
set table [bench::run check_long [dict merge $options [dict create vstart $start stop $longest saves $saves \
    extra [flip_counter xdut.phase_a $vdd] stop_when [flip_stop $flips]]]]
bench::same_mismatch $bench::witnesses

# Average over the whole intervals after the output settles
set times [measure::column $table time]
set vout [measure::column $table vout]
set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
set phase_flips [measure::crossings $times [measure::column $table phase_a] $level both]
set strobes [measure::crossings $times [measure::column $table tick] $level rise]
set decisions [measure::decisions $times $vout $strobes $phase_flips]
set packets [measure::settled_packets $decisions $phase_flips $bench::enable_settle $bench::decision_period]
lassign [measure::interval_window $packets $minimum] from to count
set long [measure::window_mean $times $vout $from $to]
set input [measure::window_mean $times [measure::column $table iin] $from $to]
bench::say [format "long run: %d whole intervals from %.2f us to %.2f us, each %s us long" $count \
    [expr {1e6 * $from}] [expr {1e6 * $to}] \
    [join [lmap a [lrange $packets 0 end-1] b [lrange $packets 1 end] {format %.2f [expr {1e6 * ($b - $a)}]}] ", "]]

# Print the figures
measure::figure short_mean_v [dict get $short mean] %.5f
measure::figure long_mean_v $long %.5f
measure::figure difference_mv [expr {1e3 * ([dict get $short mean] - $long)}]
measure::figure input_ua [expr {1e6 * $input}]
measure::figure intervals $count %d
measure::figure interval_us [expr {1e6 * ($to - $from) / $count}]
