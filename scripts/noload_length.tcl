# Short no-load case length from recorded runs

# A transient run is causal, so the first part of a short no-load case is
# what a case stopped earlier gives. This script reads every short no-load
# record that a sign-off run left (the *_high_noload and *_low_noload tables
# of the function and regulation benches), cuts each a few decisions after
# its first, second and third packet from regulation, and prints how far
# the no-load mean moves from that of the whole record. It simulates
# nothing.
#
#   tclsh scripts/noload_length.tcl SPEC_FOLDER

source [file join [file dirname [info script]] .. benches bench.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/noload_length.tcl SPEC_FOLDER"
    exit 2
}
set folder [lindex $argv 0]

# Time kept after the strobe of the last packet
# The lift of a packet is read two decisions after its strobe, and a
# decision needs the next strobe, so the record runs three strobes on.
set tail 350e-9

# Decisions of a no-load record
proc decisions {table} {
    set times [measure::column $table time]
    set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
    set flips [measure::crossings $times [measure::column $table phase_a] $level both]
    set strobes [measure::crossings $times [measure::column $table tick] $level rise]
    return [measure::decisions $times [measure::column $table vout] $strobes $flips]
}

set records [lsort [glob -nocomplain [file join $folder * * *_noload.txt]]]
if {[llength $records] == 0} {
    puts stderr "noload_length: no short no-load records under $folder"
    exit 1
}
puts "noload_length: [llength $records] records under $folder"
set worst [dict create]
foreach record $records {
    set table [measure::read_table $record]
    set end [lindex [measure::column $table time] end]
    set whole [measure::noload_mean [decisions $table] $bench::enable_settle $bench::trip_spread]
    set regulating [measure::regulating_decisions [decisions $table] $bench::enable_settle]
    set packets [lmap decision $regulating {
        if {![lindex $decision 2]} continue
        lindex $decision 0
    }]
    set line [format "%-56s %4.2f us %.5f V, %d packets" [file join {*}[lrange [file split $record] end-2 end]] \
        [expr {1e6 * $end}] [dict get $whole mean] [llength $packets]]
    foreach count {1 2 3} {
        if {$count > [llength $packets]} continue
        set stop [expr {[lindex $packets [expr {$count - 1}]] + $tail}]
        if {$stop >= $end} continue
        if {[catch {measure::noload_mean [decisions [measure::cut $table $stop]] $bench::enable_settle $bench::trip_spread} short]} {
            append line [format "  %d at %.2f us failed" $count [expr {1e6 * $stop}]]
            dict set worst $count failed
            continue
        }
        set change [expr {1e3 * ([dict get $short mean] - [dict get $whole mean])}]
        append line [format "  %d at %.2f us %+.3f mV" $count [expr {1e6 * $stop}] $change]
        if {![dict exists $worst $count] || ([dict get $worst $count] ne "failed" && abs($change) > abs([dict get $worst $count]))} {
            dict set worst $count $change
        }
    }
    puts $line
}
dict for {count change} $worst {
    puts [format "noload_length: cut after packet %d, largest change %s in the mean" $count \
        [expr {$change eq "failed" ? "failed" : [format "%+.3f mV" $change]}]]
}
