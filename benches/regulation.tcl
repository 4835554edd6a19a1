# mosdub regulation bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]

# Choose the logic's model
# The efficiency rows read 1.2 V only, and there ctrl stays on transistors
# because its supply current counts. Elsewhere ctrl runs as event cells
# timed from the transistor runs, which halves the run's CPU. -transistors
# keeps the transistors everywhere, for the side-by-side check.
set efficiency [expr {abs($vdd - 1.2) < 1e-6}]
set ctrl [expr {"-transistors" in $argv || $efficiency ? "transistors" : "events"}]
if {"-transistors" in $argv} {
    set trim_ctrl transistors
} else {
    set trim_ctrl events
}

# Trim at 1.2 V and 27 C
set trim [bench::trim $trim_ctrl]
set code [dict get $trim code]

# Choose the cases
# At 1.2 V only the efficiency rows read this bench, and they read the two
# full-load cases. At 1.4 V the full-load case of the high range runs long
# enough for 20 packet intervals, over which the ripple row reads it. The
# ripple row draws no mismatch, so a mismatch sample keeps the short case.
set ripple [expr {abs($vdd - 1.4) < 1e-6 && ![bench::mismatch]}]
set names [expr {$efficiency ? {high_full low_full} : {high_full high_noload low_full low_noload}}]
set changes [expr {$ripple ? {high_full {stop 14u}} : {}}]
bench::say "ctrl on $ctrl, trim on $trim_ctrl, cases $names"

# Run the cases with the code held
set options [dict merge [bench::step_options] [dict create vin $vdd code $code saves [bench::case_saves] ctrl $ctrl]]
set results [bench::run_cases regulation $options {} $names $changes]

# Replace a short no-load mean that disagrees with its full run
# make noload-check found the high range's short no-load mean at ss_cold and
# 1.4 V 1.12 mV under a full-length run, beyond the 0.5 mV of a mean in the
# convergence study, so there that case's mean comes from a full-length run
# from its trip level (doc/convergence.rst). It lasts one whole interval of
# about 67 us.
if {[bench::setting PROCESS] eq "ss" && abs($vdd - 1.4) < 1e-6 && "high_noload" in $names} {
    set short [dict get $results high_noload mean]
    set full [bench::noload_full regulation_high_noload_full [dict merge $options [dict create range 1]] \
        [dict get $results high_noload trip] 1 150u 1.0e-3]
    dict set results high_noload mean [dict get $full mean]
    bench::say [format "high_noload mean %.5f V from the full-length run, against %.5f V from the short case" \
        [dict get $full mean] $short]
    measure::figure mean_high_noload_short_v $short %.5f
}

# Check that the trim and the cases drew the same mismatch
set witness [bench::same_mismatch $bench::witnesses]

# Check the ripple window
set intervals [dict get $results high_full intervals]
if {$ripple && $intervals < 20} {
    error "regulation: the ripple case holds $intervals packet intervals, at least 20 are needed"
}

# Print the figures
if {!$efficiency} {
    set errors [lmap {name figures} $results {expr {1e3 * ([dict get $figures mean] - 1.800)}}]
    measure::figure error_mv [expr {abs([measure::worst $errors])}]
}
measure::figure error_untrimmed_mv [expr {1e3 * abs([dict get $trim untrimmed] - 1.800)}]
if {$ripple} {
    measure::figure ripple_mv [expr {1e3 * [dict get $results high_full ripple]}]
    measure::figure ripple_intervals $intervals %d
}
if {$efficiency} {
    measure::figure efficiency_high_pct [expr {100 * [dict get $results high_full efficiency]}]
    measure::figure efficiency_low_pct [expr {100 * [dict get $results low_full efficiency]}]
}
measure::figure pump_share_pct [expr {100 * [dict get $results high_full share]}]
measure::figure code $code %d
measure::figure mismatch_witness_mv [expr {1e3 * $witness}]
dict for {name figures} $results {
    measure::figure mean_${name}_v [dict get $figures mean] %.5f
}
