# Full-load case length from recorded runs

# A transient run is causal, so the first part of a long full-load case is
# what a shorter case gives. This script reads every full-load record that
# a sign-off run left (trim_code0 and the *_high_full and *_low_full tables
# of the whole-regulator benches), cuts each at shorter lengths, and prints
# how far the mean and the efficiency move from those of the whole record.
# It simulates nothing.
#
#   tclsh scripts/case_length.tcl SPEC_FOLDER

source [file join [file dirname [info script]] .. benches bench.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/case_length.tcl SPEC_FOLDER"
    exit 2
}
set folder [lindex $argv 0]

# Lengths to try, in seconds, by case
set lengths {
    high {2.5e-6 3e-6}
    low {4.5e-6 5.5e-6}
}

set records [lsort [concat \
    [glob -nocomplain [file join $folder * * trim_code0.txt]] \
    [glob -nocomplain [file join $folder * * *_high_full.txt]] \
    [glob -nocomplain [file join $folder * * *_low_full.txt]]]]
if {[llength $records] == 0} {
    puts stderr "case_length: no full-load records under $folder"
    exit 1
}
puts "case_length: [llength $records] records under $folder"
set worst [dict create]
set points_worst [dict create]
foreach record $records {
    set range [expr {[string match *low_full* $record] ? "low" : "high"}]
    set load [expr {$range eq "low" ? 20e-6 : 150e-6}]
    set table [measure::read_table $record]
    set end [lindex [measure::column $table time] end]
    set whole [bench::case_figures $table $load]
    set line [format "%-60s %5.2f us %.5f V" [file join {*}[lrange [file split $record] end-2 end]] \
        [expr {1e6 * $end}] [dict get $whole mean]]
    foreach length [dict get $lengths $range] {
        if {$length >= $end} continue
        if {[catch {bench::case_figures [measure::cut $table $length] $load} short]} {
            append line [format "  %.1f us failed" [expr {1e6 * $length}]]
            dict set worst $range,$length failed
            continue
        }
        set change [expr {1e3 * ([dict get $short mean] - [dict get $whole mean])}]
        set points [expr {100 * ([dict get $short efficiency] - [dict get $whole efficiency])}]
        append line [format "  %.1f us %+.3f mV %+.2f points (%d intervals)" [expr {1e6 * $length}] $change $points \
            [dict get $short intervals]]
        set key $range,$length
        if {![dict exists $points_worst $key] || abs($points) > abs([dict get $points_worst $key])} {
            dict set points_worst $key $points
        }
        if {![dict exists $worst $key] || ([dict get $worst $key] ne "failed" && abs($change) > abs([dict get $worst $key]))} {
            dict set worst $key $change
        }
    }
    puts $line
}
dict for {key change} $worst {
    lassign [split $key ,] range length
    set points [expr {[dict exists $points_worst $key] ? [format "%+.2f points" [dict get $points_worst $key]] : "none"}]
    puts [format "case_length: %s range cut to %.1f us, largest change %s in the mean and %s in the efficiency" \
        $range [expr {1e6 * $length}] [expr {$change eq "failed" ? "failed" : [format "%+.3f mV" $change]}] $points]
}
