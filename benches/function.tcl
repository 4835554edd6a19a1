# mosdub function bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]

# Record the core nodes
set saves [concat [bench::case_saves] [bench::core_saves]]

# Run the four cases untrimmed at the corner's supply
set options [dict merge [bench::step_options] [dict create vin $vdd code 0 saves $saves]]
set results [bench::run_cases function $options $bench::core_pairs]

# Print the figures
set errors [lmap {name figures} $results {expr {1e3 * ([dict get $figures mean] - 1.800)}}]
measure::figure error_mv [expr {abs([measure::worst $errors])}]
measure::figure stress_max_v [measure::largest [lmap {name figures} $results {dict get $figures stress}]]
measure::figure packets_max [measure::largest [lmap {name figures} $results {dict get $figures burst}]] %d
measure::figure late_flips [tcl::mathop::+ {*}[lmap {name figures} $results {dict get $figures late}]] %d
dict for {name figures} $results {
    measure::figure mean_${name}_v [dict get $figures mean] %.5f
}
measure::figure ripple_high_mv [expr {1e3 * [dict get $results high_full ripple]}]
measure::figure efficiency_high_pct [expr {100 * [dict get $results high_full efficiency]}]
measure::figure efficiency_low_pct [expr {100 * [dict get $results low_full efficiency]}]
