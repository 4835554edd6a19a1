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
