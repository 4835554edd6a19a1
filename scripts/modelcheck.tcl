# Device model check of the leaf cells

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists ::env(PDK_ROOT)]} {
    set pdk $::env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set tmp /tmp
if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
    set tmp $::env(TMPDIR)
}

# Corners, libraries and modes
# signoff sets ng_nomodcheck, which hides fatal parameter errors such as
# "u0 at current temperature is not positive", so no deck here may read a
# .spiceinit that sets it. ngspice bins a multi-finger device by its total
# width in its default mode and by the finger width with ngbehavior=hsa
# (signoff's mode), so both modes run. Every simulation of the project reads
# the combined library (signoff and scripts/sizing_check.tcl), so that is
# the library checked.
set corners {{tt 27} {ss 0} {ff 70} {ss 70} {ff 0}}
set libraries [list \
    combined [file join $pdk sky130A libs.tech combined sky130.lib.spice]]
set modes {plain hsa}
set cells [file join $pdk sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set parallel 2
set resistance 10k

# Port levels by name
# Ground ports go to 0 V, the output to 1.8 V and every other port to 1.2 V.
proc level {port} {
    switch -regexp -- [string toupper $port] {
        {^(GND|VGND|VNB|VSS)$} { return ground }
        {^VOUT$} { return output }
        default { return supply }
    }
}

# Find the leaves
proc leaf_ports {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text { } text
    set subckts [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)(.*)$} $text]
    if {[llength $subckts] != 3} {
        return {}
    }
    lassign $subckts -> found ports
    if {$found ne $name} {
        return {}
    }
    set list {}
    foreach token $ports {
        if {[string first = $token] < 0} {
            lappend list $token
        }
    }
    return $list
}

set leaves {}
set paths [lsort [glob -nocomplain [file join $root build netlist *.spice]]]
set ctrl [file join $root build ctrl mosdub_ctrl.spice]
if {[file exists $ctrl]} {
    lappend paths $ctrl
}
foreach path $paths {
    set name [file rootname [file tail $path]]
    set ports [leaf_ports $path $name]
    if {$ports eq {}} {
        puts "modelcheck: skip $name, the file is not one leaf subcircuit of that name"
        continue
    }
    lappend leaves [list $name $path $ports]
}
if {$leaves eq {}} {
    puts "modelcheck: FAIL, no leaf netlist under build/netlist (run make netlists first)"
    exit 1
}
foreach library [dict values $libraries] {
    if {![file exists $library]} {
        puts "modelcheck: FAIL, no model library $library"
        exit 1
    }
}

set folder [file join $tmp modelcheck-[pid]]
file delete -force $folder
file mkdir $folder
puts "modelcheck: [llength $leaves] leaves, [llength $corners] corners, decks in $folder"

# Write one deck
# Every port is tied through its own resistor, so no two outputs fight.
proc write_deck {path library process temperature leaves} {
    global cells resistance
    set channel [open $path w]
    puts $channel "model check at $process, $temperature C"
    puts $channel ".lib $library $process"
    set needs_cells 0
    foreach leaf $leaves {
        lassign $leaf name netlist ports
        puts $channel ".include $netlist"
        if {$name eq "mosdub_ctrl"} {
            set needs_cells 1
        }
    }
    if {$needs_cells} {
        puts $channel ".include $cells"
    }
    puts $channel ".temp $temperature"
    puts $channel "vsupply supply 0 1.2"
    puts $channel "voutput output 0 1.8"
    foreach leaf $leaves {
        lassign $leaf name netlist ports
        set nodes {}
        foreach port $ports {
            set node ${name}_$port
            lappend nodes $node
            switch [level $port] {
                ground { set target 0 }
                output { set target output }
                default { set target supply }
            }
            puts $channel "r${name}_$port $node $target $resistance"
        }
        puts $channel "x$name [join $nodes] $name"
    }
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "op"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Judge one log
# A run passes only if ngspice exits 0, reaches the analysis at the corner's
# temperature and prints no fatal, error or non-positive parameter.
proc verdict {log status temperature} {
    set problems {}
    foreach pattern {{is not positive} {fatal|error}} {
        foreach line [split $log \n] {
            set line [string trim $line]
            if {[regexp -nocase $pattern $line] && $line ni $problems} {
                lappend problems $line
            }
        }
    }
    if {$status != 0} {
        lappend problems "ngspice exit $status"
    }
    set analysis [format {Doing analysis at TEMP = %f} $temperature]
    if {[string first $analysis $log] < 0} {
        lappend problems "no analysis at $temperature C"
    }
    return [lrange $problems 0 3]
}

# Queue of runs
# Each job is a deck in its own folder. A mode of plain runs with -n, so no
# .spiceinit is read, and hsa reads one that sets only ngbehavior.
set queue {}
set serial 0
proc add_job {library_name library mode process temperature leaves label} {
    global queue serial folder
    incr serial
    set run [file join $folder run$serial]
    file mkdir $run
    write_deck [file join $run deck.sp] $library $process $temperature $leaves
    if {$mode eq "hsa"} {
        set channel [open [file join $run .spiceinit] w]
        puts $channel "set ngbehavior=hsa"
        close $channel
    }
    lappend queue [list $run $library_name $mode $process $temperature $leaves $label]
}

set running 0
set failures 0
set results {}
proc start_next {} {
    global queue running
    if {$queue eq {}} {
        return
    }
    set job [lindex $queue 0]
    set queue [lrange $queue 1 end]
    lassign $job run library_name mode
    set options -b
    if {$mode eq "plain"} {
        set options {-b -n}
    }
    set command "cd [list $run] && exec ngspice $options deck.sp 2>&1"
    set channel [open "|[list sh -c $command]" r]
    fconfigure $channel -blocking 0
    incr running
    fileevent $channel readable [list collect $channel $job]
}

proc collect {channel job} {
    global running log_of
    append log_of($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status 1
        }
    }
    set log $log_of($channel)
    unset log_of($channel)
    incr running -1
    finish $job $log $status
    start_next
}

# Report a job, and split a failed whole deck into one deck a leaf
proc finish {job log status} {
    global failures results libraries
    lassign $job run library_name mode process temperature leaves label
    set problems [verdict $log $status $temperature]
    set where "$process $temperature C, $library_name library, $mode"
    if {$problems eq {}} {
        foreach leaf $leaves {
            puts "modelcheck: pass [lindex $leaf 0] at $where"
        }
        return
    }
    if {$label eq "all" && [llength $leaves] > 1} {
        puts "modelcheck: fail at $where with all leaves, checking each leaf"
        foreach leaf $leaves {
            add_job $library_name [dict get $libraries $library_name] $mode $process $temperature [list $leaf] one
        }
        return
    }
    incr failures
    puts "modelcheck: FAIL [lindex $leaves 0 0] at $where: [join $problems {; }] (deck $run)"
}

# Run every corner, library and mode
foreach corner $corners {
    lassign $corner process temperature
    foreach {library_name library} $libraries {
        foreach mode $modes {
            add_job $library_name $library $mode $process $temperature $leaves all
        }
    }
}
for {set i 0} {$i < $parallel} {incr i} {
    start_next
}
while {$running > 0} {
    vwait running
}

# Summary
if {$failures > 0} {
    puts "modelcheck: FAIL, $failures leaf runs failed; decks kept in $folder"
    exit 1
}
file delete -force $folder
puts "modelcheck: PASS, every leaf at every corner"
