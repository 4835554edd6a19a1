# Job pool of the record scripts

namespace eval pool {}

# Run commands a few at a time
# runs is a list of names and commands is a dict from each name to its
# command line. Returns a dict from each name to a list of its exit status
# (0 for success) and everything it printed, in the order they end.
proc pool::run {runs commands jobs {say puts}} {
    variable running [dict create]
    variable results [dict create]
    variable pending [lrange $runs $jobs end]
    variable all $commands
    variable reporter $say
    foreach name [lrange $runs 0 [expr {$jobs - 1}]] {
        start $name
    }
    if {[dict size $running]} {
        vwait [namespace current]::finished
    }
    return $results
}

# Start one run in the background
proc pool::start {name} {
    variable running
    variable all
    variable reporter
    {*}$reporter "starting $name"
    set channel [open |[concat [dict get $all $name] [list 2>@1]] r]
    fconfigure $channel -blocking 0
    dict set running $channel [list $name ""]
    fileevent $channel readable [list [namespace current]::collect $channel]
}

# Collect a run as it ends
proc pool::collect {channel} {
    variable running
    variable results
    variable pending
    variable reporter
    lassign [dict get $running $channel] name text
    append text [read $channel]
    dict set running $channel [list $name $text]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    dict set results $name [list $status $text]
    {*}$reporter "finished $name[expr {$status ? ", which failed" : ""}]"
    dict unset running $channel
    if {[llength $pending]} {
        start [lindex $pending 0]
        set pending [lrange $pending 1 end]
    }
    if {![dict size $running]} {
        set [namespace current]::finished 1
    }
}

# Sum the ngspice seconds of a signoff sim folder
# Each bench prints "took N s" for every ngspice run in its command.log.
proc pool::ngspice_seconds {folder} {
    set seconds 0.0
    foreach log [glob -nocomplain [file join $folder spec * * command.log]] {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach {match value} [regexp -all -inline {took ([0-9.]+) s} $text] {
            set seconds [expr {$seconds + $value}]
        }
    }
    return [format %.0f $seconds]
}

# Read the figures that a run printed as NAME = NUMBER
proc pool::figures {text} {
    set figures [dict create]
    foreach {match figure value} [regexp -all -inline {([A-Za-z_]+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set figures $figure $value
    }
    return $figures
}
