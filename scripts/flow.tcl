# mosdub_ctrl OpenROAD flow

# Load the JSON reader
package require json

# Stop with a message
proc fail {message} {
    puts stderr "flow: FAIL $message"
    exit 1
}

# Find the project and the work folder
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build flow]
}
set config [file join $root flow mosdub_ctrl.mk]

# Find the kit and the flow
# Both default to this machine's install, as in the Makefile.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    set env(PDK_ROOT) /opt/pdk
}
if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    set env(FLOW_HOME) /opt/orfs/flow
}
set flow_home $env(FLOW_HOME)
if {![file exists [file join $flow_home Makefile]]} {
    fail "no OpenROAD flow in $flow_home"
}
set library_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach library {sky130_fd_sc_hd__ss_n40C_1v28.lib sky130_fd_sc_hd__ff_n40C_1v56.lib} {
    if {![file exists [file join $library_dir $library]]} {
        fail "no Liberty $library in $library_dir"
    }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

# Keep Yosys's abc from hanging
# abc hangs where TERM is unset and TMPDIR is long.
set env(TMPDIR) /tmp

# Start from an empty work folder
set design_dirs {}
foreach kind {logs objects reports results} {
    lappend design_dirs [file join $work $kind sky130hd mosdub_ctrl]
}
file delete -force {*}$design_dirs
file mkdir $work
set log [file join $work flow.log]
file delete $log
puts "flow: work folder $work"
puts "flow: log $log"

# Write the kit's DRC deck on one thread
# The platform's deck asks for 4 threads, and KLayout's DRC runs on one here.
set deck_file [file join $flow_home platforms sky130hd drc sky130hd.lydrc]
if {![file exists $deck_file]} {
    fail "no DRC deck $deck_file"
}
set channel [open $deck_file]
set deck [read $channel]
close $channel
if {[regsub -all -line {^threads\([0-9]+\)$} $deck {threads(1)} deck] != 1} {
    fail "no single threads line in $deck_file"
}
set one_thread_deck [file join $work sky130hd_one_thread.lydrc]
set channel [open $one_thread_deck w]
puts -nonewline $channel $deck
close $channel

# Run each stage of the flow
set started [clock seconds]
foreach stage {synth floorplan place cts route finish drc} {
    puts "flow: run $stage"
    flush stdout
    set stage_start [clock seconds]
    set command [list make -C $flow_home DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]
    if {$stage eq "drc"} {
        lappend command KLAYOUT_DRC_FILE=$one_thread_deck
    }
    lappend command $stage
    if {[catch {exec {*}$command >>& $log} message]} {
        puts "flow: $stage failed, the end of $log follows"
        set channel [open $log]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts [join [lrange $lines end-30 end] \n]
        fail "the flow stopped in $stage"
    }
    puts "flow: $stage done in [expr {[clock seconds] - $stage_start}] s"
}
puts "flow: flow done in [expr {[clock seconds] - $started}] s"

# Find the flow's metrics and reports
set metrics_dir [file join $work logs sky130hd mosdub_ctrl base]
set reports_dir [file join $work reports sky130hd mosdub_ctrl base]

# Check the logs for timing warnings
# A constraint on a port or pin that does not exist only warns, and leaves
# its paths untimed.
set warnings {}
foreach file [lsort [glob -nocomplain -directory $metrics_dir *.log]] {
    set channel [open $file]
    set text [read $channel]
    close $channel
    foreach line [regexp -all -inline -line {^.*\[WARNING STA-[0-9]+\].*$} $text] {
        lappend warnings "[file tail $file]: $line"
    }
}
if {[llength $warnings]} {
    puts [join [lsort -unique $warnings] \n]
    fail "the timer warned in the flow, see the lines above"
}

# Read a metrics file of the flow
proc metrics {file} {
    if {![file exists $file]} {
        fail "no metrics file $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} values]} {
        fail "can't parse $file: $values"
    }
    return $values
}

# Read one figure from the metrics
# Values of 1e29 or more stand for no constrained path.
proc figure {values key file {kind number}} {
    if {![dict exists $values $key]} {
        fail "no $key in $file"
    }
    set value [dict get $values $key]
    if {$kind eq "count"} {
        if {![string is integer -strict $value] || $value < 0} {
            fail "$key in $file is not a count: $value"
        }
    } elseif {![string is double -strict $value] || abs($value) >= 1e29} {
        fail "$key in $file is not a finite number: $value"
    }
    return $value
}

# Count routing and antenna violations
set route_file [file join $metrics_dir 5_2_route.json]
set route [metrics $route_file]
set drc [figure $route detailedroute__route__drc_errors $route_file count]
set antenna [figure $route detailedroute__antenna__violating__nets $route_file count]
puts "flow: $drc routing DRC violations and $antenna nets with antenna violations after detailed routing"

# Count the kit's DRC violations in the GDS
# The flow's drc stage runs the platform's KLayout deck on 6_final.gds.
set drc_file [file join $reports_dir 6_drc_count.rpt]
if {![file exists [file join $reports_dir 6_drc.lyrdb]] || ![file exists $drc_file]} {
    fail "no KLayout DRC report in $reports_dir"
}
set channel [open $drc_file]
set layout_drc [string trim [read $channel]]
close $channel
if {![string is integer -strict $layout_drc] || $layout_drc < 0} {
    fail "$drc_file holds no count: $layout_drc"
}
puts "flow: $layout_drc KLayout DRC violations in the GDS"

# Take the worst slack over both corners
set final_file [file join $metrics_dir 6_report.json]
set final [metrics $final_file]
set setup_slacks {}
set hold_slacks {}
foreach corner {slow fast} {
    set setup [figure $final "finish__timing__setup__ws__corner:$corner" $final_file]
    set hold [figure $final "finish__timing__hold__ws__corner:$corner" $final_file]
    puts [format "flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    lappend setup_slacks $setup
    lappend hold_slacks $hold
}
set setup_slack [tcl::mathfunc::min {*}$setup_slacks]
set hold_slack [tcl::mathfunc::min {*}$hold_slacks]

# Check the corners against the flow's own worst
# A corner left out of the timing would show here.
foreach {side worst} [list setup $setup_slack hold $hold_slack] {
    set flow_worst [figure $final finish__timing__${side}__ws $final_file]
    if {abs($flow_worst - $worst) > 1e-4} {
        fail "the flow's worst $side slack $flow_worst ns is not the worse corner's $worst ns"
    }
}

# Print the figures
puts "violations = [expr {$drc + $antenna + $layout_drc}]"
puts [format "setup_slack_ns = %.4f" $setup_slack]
puts [format "hold_slack_ns = %.4f" $hold_slack]
