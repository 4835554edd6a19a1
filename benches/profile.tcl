# mosdub device evaluation by block

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set folder [bench::setting DIR]

# Read ngspice's own counters
# rusage prints the load time and the Newton iterations of the transient.
proc counters {log} {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach {name pattern} {load {Transient load time = ([0-9.eE+-]+)} iterations {Transient iterations = ([0-9]+)}
        points {Accepted timepoints = ([0-9]+)}} {
        if {![regexp $pattern $text -> value($name)]} {
            error "profile: $log holds no '[lindex [split $pattern =] 0]' line"
        }
    }
    return [list $value(load) $value(iterations) $value(points)]
}

# Run a deck with the counters
proc simulate {name text} {
    set deck [file join [bench::setting DIR] $name.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    bench::say "simulating $name"
    if {[catch {exec ngspice -b $deck > [file join [bench::setting DIR] $name.log] 2>@1} message]} {
        error "profile: ngspice failed on $name ($message)"
    }
    return [counters [file join [bench::setting DIR] $name.log]]
}

# Time one whole-regulator case
# The high-range full-load case at the corner's supply runs 1 us from its
# steady state, with ctrl as event cells or on transistors.
set whole [dict create]
foreach ctrl {transistors events} {
    set options [dict merge [bench::step_options] [dict create vin $vdd range 1 load 150e-6 vstart 1.80 stop 1u \
        code 0 saves {vout v(vout)} ctrl $ctrl]]
    set path [bench::write_deck whole_$ctrl $options]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list ".endc" "rusage all\n.endc"] $text]
    set start [clock milliseconds]
    lassign [simulate whole_$ctrl $text] load iterations points
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    measure::figure whole_${ctrl}_s $seconds %.1f
    dict set whole $ctrl [expr {$load / $iterations}]
    bench::say [format "whole regulator, ctrl on %s: %.2f s of device evaluation over %d iterations and %d time points" \
        $ctrl $load $iterations $points]
}

# Time the step window
# The same case with ctrl as event cells runs with the halved window of the
# convergence study and with no window, to show what the window costs.
set window_name [dict get [bench::step_options] window]
foreach {label window} [list halved ${window_name}_fine none ""] {
    set options [dict merge [bench::step_options] [dict create vin $vdd range 1 load 150e-6 vstart 1.80 stop 1u \
        code 0 saves {vout v(vout)} ctrl events]]
    if {$window ne ""} {
        dict set options window $window
    }
    set path [bench::write_deck window_$label $options]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {$window eq ""} {
        regsub -line {^xwindow .*$} $text {* no step window} text
    }
    set text [string map [list ".endc" "rusage all\n.endc"] $text]
    set start [clock milliseconds]
    lassign [simulate window_$label $text] load iterations points
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    bench::say [format "ctrl on events, %s window: %.1f s, %d iterations, %d time points" $label $seconds $iterations $points]
    measure::figure window_${label}_s $seconds %.1f
}

# Time each block alone
# Each block of spice/mosdub.spice sits between fixed supplies, with its
# other pins held through 1 Mohm, and takes 200 steps of 1 ns. With no
# bypass every device is evaluated at every iteration, so the load time of
# an iteration measures the block's evaluation cost whatever it does.
set channel [open [file join $bench::root spice mosdub.spice] r]
set top [read $channel]
close $channel
set blocks [dict create]
foreach {match instance pins cell} [regexp -all -inline -line {^(x\w+) (.*) (mosdub_\w+)$} $top] {
    dict set blocks $cell $pins
}
dict set blocks mosdub_ctrl_events [dict get $blocks mosdub_ctrl]
set cost [dict create]
dict for {cell pins} $blocks {
    set text "mosdub $cell alone\n.include [bench::setting HEADER]\n.include [bench::setting NETLIST]\n"
    if {$cell eq "mosdub_ctrl_events"} {
        append text ".include $bench::root/build/ctrl/mosdub_ctrl_events.spice\n"
    }
    append text "vin VIN 0 $vdd\nvout VOUT 0 1.8\n"
    foreach pin $pins {
        if {$pin ni {VIN VOUT GND}} {
            append text "r$pin $pin 0 1meg\n"
        }
    }
    append text "x$cell [string map {GND 0} $pins] $cell\n.control\ntran 1n 200n 0 1n\nrusage all\n.endc\n.end\n"
    lassign [simulate alone_$cell $text] load iterations points
    dict set cost $cell [expr {$load / $iterations}]
    bench::say [format "%s alone: %.3f ms of device evaluation an iteration" $cell [expr {1e3 * $load / $iterations}]]
}

# Print the share of each block
# The transistor sum leaves out the event model, and the event sum the
# transistor ctrl.
foreach {ctrl leave} {transistors mosdub_ctrl_events events mosdub_ctrl} {
    set sum 0.0
    dict for {cell value} $cost {
        if {$cell ne $leave} {
            set sum [expr {$sum + $value}]
        }
    }
    dict for {cell value} $cost {
        if {$cell eq $leave} continue
        measure::figure ${ctrl}_[string map {mosdub_ {}} $cell]_pct [expr {100 * $value / $sum}] %.1f
    }
    measure::figure ${ctrl}_sum_ms [expr {1e3 * $sum}] %.3f
    measure::figure ${ctrl}_whole_ms [expr {1e3 * [dict get $whole $ctrl]}] %.3f
}
