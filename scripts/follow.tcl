# Follow a signoff sim run

# signoff keeps what a command bench prints on stderr in the run folder's
# command.log, so a long run says nothing until it ends. This script runs
# the command, and every two seconds prints the lines that each
# command.log under the output folder has gained, then the command's own
# output. It exits with the command's status.
#
#   tclsh scripts/follow.tcl OUT COMMAND...

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/follow.tcl OUT COMMAND..."
    exit 2
}
set out [lindex $argv 0]
set command [lrange $argv 1 end]
set seen [dict create]

# Print what each log has gained
proc follow {} {
    global out seen
    foreach log [lsort [glob -nocomplain [file join $out spec * * command.log]]] {
        set channel [open $log r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set done [expr {[dict exists $seen $log] ? [dict get $seen $log] : 0}]
        set folder [file tail [file dirname $log]]
        foreach line [lrange $lines $done end] {
            if {$line ne ""} {
                puts "$folder: $line"
            }
        }
        dict set seen $log [llength $lines]
    }
    flush stdout
}

# Start the command and poll until it ends
puts "follow: [join $command]"
set channel [open |[concat $command [list 2>@1]] r]
fconfigure $channel -blocking 0
set output ""
while {1} {
    append output [read $channel]
    if {[eof $channel]} break
    follow
    after 2000
}
follow
fconfigure $channel -blocking 1
set status [catch {close $channel}]
puts -nonewline $output
exit $status
