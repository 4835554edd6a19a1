# mosdub regulation bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]

# Trim at 1.2 V and 27 C
set trim [bench::trim]
set code [dict get $trim code]

# Run the four cases with the code held
set options [dict merge [bench::step_options] [dict create vin $vdd code $code saves [bench::case_saves]]]
set results [bench::run_cases regulation $options]

# Check that the trim and the cases drew the same mismatch
set witness [bench::same_mismatch $bench::witnesses]

# Print the figures
set errors [lmap {name figures} $results {expr {1e3 * ([dict get $figures mean] - 1.800)}}]
measure::figure error_mv [expr {abs([measure::worst $errors])}]
measure::figure error_untrimmed_mv [expr {1e3 * abs([dict get $trim untrimmed] - 1.800)}]
measure::figure ripple_mv [expr {1e3 * [dict get $results high_full ripple]}]
measure::figure efficiency_high_pct [expr {100 * [dict get $results high_full efficiency]}]
measure::figure efficiency_low_pct [expr {100 * [dict get $results low_full efficiency]}]
measure::figure pump_share_pct [expr {100 * [dict get $results high_full share]}]
measure::figure code $code %d
measure::figure mismatch_witness_mv [expr {1e3 * $witness}]
