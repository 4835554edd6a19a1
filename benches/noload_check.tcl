# mosdub no-load mean against a full-length run

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set range [expr {"-low" in $argv ? 0 : 1}]
set options [dict merge [bench::step_options] [dict create vin $vdd code 0 range $range saves [bench::case_saves]]]

# Whole intervals of the full-length run
# A high-range packet lasts 8 us to 70 us with no load, so that range
# takes one whole interval and the low range three.
set minimum [expr {$range ? 1 : 3}]

# Longest full-length run
# The run stops at the packet that completes its intervals, so this bounds
# only a run whose packets never come.
set longest [expr {$range ? "150u" : "60u"}]

# Start of the full-length run above the trip level
# The output falls through the enable sequence and a little further, so the
# first packet fires from the trip level after the first settled holds. At
# ff_hot in the high range the output droops 0.9 mV a microsecond, and from
# 0.4 mV above the trip level the first settled decision already pumped.
set start_margin 1.0e-3

# Run the full-load case as the benches do
set load [expr {$range ? 150e-6 : 20e-6}]
set length [expr {$range ? "4u" : "7.5u"}]
set full [bench::case_figures [bench::run check_full [dict merge $options [dict create load $load vstart 1.80 stop $length]]] $load]

# Take the short no-load mean as the benches do
set start [format %.4f [expr {[dict get $full pump_level] + 0.008}]]
set short [bench::case_figures [bench::run check_short [dict merge $options [dict create pull 20e-6 vstart $start stop 3.5u]]] 0]
bench::say [format "short case: trip %.5f V, lift %.3f mV, mean %.5f V" \
    [dict get $short trip] [expr {1e3 * [dict get $short lift]}] [dict get $short mean]]

# Run with no load from just above the trip level
set full [bench::noload_full check_long $options [dict get $short trip] $minimum $longest $start_margin]
bench::same_mismatch $bench::witnesses
set long [dict get $full mean]
set input [dict get $full input]
set count [dict get $full count]
set from [dict get $full from]
set to [dict get $full to]

# Print the figures
measure::figure short_mean_v [dict get $short mean] %.5f
measure::figure long_mean_v $long %.5f
measure::figure difference_mv [expr {1e3 * ([dict get $short mean] - $long)}]
measure::figure input_ua [expr {1e6 * $input}]
measure::figure intervals $count %d
measure::figure interval_us [expr {1e6 * ($to - $from) / $count}]
