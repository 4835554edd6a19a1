# mosdub regulation bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set temp [bench::setting TEMP]
set step [expr {0.6 / 76}]

# Measure the untrimmed output at the trim condition
# The part is trimmed once at 1.2 V and 27 C, high range, 150 uA.
set trim_options {vin 1.2 temp 27 range 1 load 150e-6 code 0 stop 15u}
dict set trim_options saves [bench::case_saves]
set untrimmed [bench::case_figures [bench::run trim_code0 $trim_options] 150e-6]
set untrimmed_error [expr {[dict get $untrimmed mean] - 1.800}]
set code [measure::trim_code [dict get $untrimmed mean] 1.800 $step]
bench::say [format "untrimmed %.4f V, code %d" [dict get $untrimmed mean] $code]

# Run the four cases with the code held
set cases {
    high_noload {range 1 load 0 stop 50u}
    high_full   {range 1 load 150e-6 stop 15u}
    low_noload  {range 0 load 0 stop 50u}
    low_full    {range 0 load 20e-6 stop 15u}
}
set errors {}
foreach {name case} $cases {
    set options [dict merge {vstart 1.79} $case [dict create vin $vdd code $code saves [bench::case_saves]]]
    set figures [bench::case_figures [bench::run regulation_$name $options] [dict get $case load]]
    dict set results $name $figures
    lappend errors [expr {1e3 * ([dict get $figures mean] - 1.800)}]
    bench::say [format "%s mean %.4f V over %d packets" $name [dict get $figures mean] [dict get $figures packets]]
}

# Print the figures
measure::figure error_mv [expr {abs([measure::worst $errors])}]
measure::figure error_untrimmed_mv [expr {1e3 * abs($untrimmed_error)}]
measure::figure ripple_mv [expr {1e3 * [dict get $results high_full ripple]}]
measure::figure efficiency_high_pct [expr {100 * [dict get $results high_full efficiency]}]
measure::figure efficiency_low_pct [expr {100 * [dict get $results low_full efficiency]}]
measure::figure code $code %d
