# mosdub no-load input current

source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] flip_counter.tcl]

namespace eval quiescent {
    # Whole packet intervals that the figure needs
    variable minimum_intervals 3

    # Pull of the run that finds the trip level
    variable finder_pull 20e-6

    # Start of the no-load run above the trip level
    # The output falls through the enable sequence and a little further, so
    # that the first decisions hold and the first packet fires from the trip
    # level. Starting below it costs a whole interval instead.
    variable start_margin 0.4e-3

    # Longest no-load run
    # The run stops at the last packet that the figure needs, so this bounds
    # only a run whose packets never come.
    variable longest 60e-6
}

# Write a deck of the regulator with every supply pin sensed
# The top level is written out here from its blocks, as in
# spice/mosdub.spice, with a zero-volt sense source on every supply pin, so
# that the VIN-domain and VOUT-domain currents can be read apart. The bench
# clock inverter takes its supply ahead of the cell's sense source, so the
# input current is that of the regulator's own pins.
proc quiescent::write_deck {name options} {
    set defaults {pull 0 vstart 1.80 stop 5u saves {} window step_window trtol "" flips 0}
    set options [dict merge $defaults $options]
    dict with options {}
    set vin [bench::setting VDD]
    if {$flips} {
        dict set saves flips v(flips)
    }
    set text "mosdub $name\n"
    append text ".include [bench::setting HEADER]\n"
    append text ".include [bench::setting NETLIST]\n"
    append text ".include $bench::root/build/step_window.spice\n"
    if {$trtol ne ""} {
        append text ".options trtol=$trtol\n"
    }
    append text "
* Step window over the comparator's regeneration
xwindow $window

* Loosen the current tolerance to 100 pA
* Several sense sources carry only picoamperes, and at the default 1 pA
* tolerance their branch currents take eight times the Newton iterations.
.option abstol=1e-10

* Cell model on VIN
vcell emf 0 $vin
rcell emf cell 10
cpin cell 0 1u
vsense cell vin 0

* Clock from a kit inverter with 1 ns input edges
vclock clockin 0 pulse(0 $vin 0 1n 1n 99n 200n)
xclock clockin 0 0 cell cell clk sky130_fd_sc_hd__inv_1

* Reference through 10 kohm
vreference reference 0 {vref}
rreference reference vref 10k

* Enable after the logic has been reset, low range, trim 0
venable enablesource 0 pwl(0 0 200n 0 201n $vin)
renable enablesource en 1k
rrange range 0 1k
[bench::trim_sources 0]

* Output capacitor with its ESR and the bench pull
cout vout esr $bench::output_capacitance
resr esr 0 0.1
ipull vout 0 $pull

* Regulator with a sense source on each supply pin
vdrivers vin vin_drivers 0
xdrivers vin_drivers 0 clk phase_a phase_b tick tickd platea1 platea2 plateb1 plateb2 mosdub_drivers
vpump vin vin_pump 0
vpump_out vout_pump vout 0
xpump vin_pump vout_pump 0 platea1 platea2 plateb1 plateb2 mosdub_pump
vdivider_out vout vout_divider 0
vdivider_in vin vin_divider 0
xdivider vout_divider vin_divider 0 trim0 trim1 trim2 trim3 trim4 tap mosdub_divider
vcomparator_out vout vout_comparator 0
vcomparator_in vin vin_comparator 0
xcomparator vout_comparator vin_comparator 0 tap vref tick above valid mosdub_comparator
vctrl vin vin_ctrl 0
xctrl tickd en range valid above charged phase_a phase_b precharge vin_ctrl 0 mosdub_ctrl
vprecharge_in vin vin_precharge 0
vprecharge_out vout vout_precharge 0
xprecharge vin_precharge vout_precharge 0 precharge charged mosdub_precharge
cwire1 phase_a 0 5f
cwire2 phase_b 0 5f
cwire3 tick 0 10f
cwire4 tickd 0 15f
cwire5 valid 0 5f
cwire6 above 0 5f
cwire7 precharge 0 5f
cwire8 charged 0 5f

* Start both segments latched in phase 0
* With both phases at 0 the first plates are low and the second high, so
* each first flying node sits at VIN and each second at VOUT. Segment B
* holds there for the whole run.
.ic v(vout) = $vstart v(xpump.flya1) = $vin v(xpump.flya2) = $vstart v(xpump.flyb1) = $vin v(xpump.flyb2) = $vstart

[expr {$flips ? [flip_counter phase_a $vin] : ""}]

.control
set wr_singlescale
set wr_vecnames
save [join [lsort -unique [regexp -all -inline {[vi]\([^)]*\)} [dict values $saves]]] " "]
[expr {$flips ? "stop when [flip_stop $flips]" : ""}]
tran 1n $stop
print [quiescent::witness_vectors]
"
    foreach {vector expression} $saves {
        append text "let $vector = $expression\n"
    }
    append text "wrdata [file join [bench::setting DIR] $name.txt] [join [dict keys $saves] " "]\n"
    append text ".endc\n.end\n"
    set path [file join [bench::setting DIR] $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Mismatch witness of a run
# These are the comparator's input devices, as in bench::witness_vectors,
# at the top level of this deck.
proc quiescent::witness_vectors {} {
    set devices {xcomparator.xminput_tap xcomparator.xminput_ref}
    return [join [lmap device $devices {format "@m.%s.msky130_fd_pr__pfet_01v8\[delvto\]" $device}]]
}

# Read the witness from an ngspice log
proc quiescent::witness_from_log {text} {
    foreach side {tap ref} {
        set pattern "@m\\.xcomparator\\.xminput_$side\\.msky130_fd_pr__pfet_01v8\\\[delvto\\\]\\s*=\\s*(\\S+)"
        if {![regexp -nocase $pattern $text -> value($side)] || ![string is double -strict $value($side)]} {
            error "quiescent: the log holds no mismatch witness for the $side input device"
        }
    }
    return [expr {$value(tap) - $value(ref)}]
}

# Run one deck and read its record
# Any ngspice error fails the bench, as in bench::run.
proc quiescent::run {name options} {
    set deck [write_deck $name $options]
    set log [file join [bench::setting DIR] $name.log]
    bench::say "simulating $name to [dict get $options stop]"
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "quiescent: ngspice failed on $name ($message), see $log"
    }
    # Accept only the pause that the flip count asks for
    regsub {condition met: stop[^\n]*\n\s*doAnalyses:[^\n]*\n\s*tran simulation interrupted} $text {} text
    foreach pattern {{Error} {simulation interrupted} {Timestep too small} {doAnalyses}} {
        if {[string match -nocase "*$pattern*" $text]} {
            error "quiescent: ngspice reported '$pattern' on $name, see $log"
        }
    }
    dict set bench::witnesses $name [witness_from_log $text]
    bench::say [format "%s took %.1f s" $name $seconds]
    return [measure::read_table [file join [bench::setting DIR] $name.txt]]
}

# Pump decisions of a record
proc quiescent::decisions {table} {
    set times [measure::column $table time]
    set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
    set flips [measure::crossings $times [measure::column $table phase_a] $level both]
    set strobes [measure::crossings $times [measure::column $table tick] $level rise]
    return [list [measure::decisions $times [measure::column $table vout] $strobes $flips] $flips]
}

# Find the trip level under the bench pull
# The run starts 3 mV under the level that the divider's ratio gives, so the
# pump climbs to the trip level within a few decisions and then fires every
# few decisions under the pull, which brackets the level closely.
proc quiescent::find_level {options} {
    variable finder_pull
    set ratio [divider_ratio]
    set estimate [expr {[bench::setting VREF] / $ratio}]
    set start [format %.5f [expr {$estimate - 3e-3}]]
    bench::say [format "divider ratio %.5f, trip level near %.5f V" $ratio $estimate]
    set saves {vout v(vout) vin v(vin) phase_a v(phase_a) tick v(tick)}
    set table [run quiescent_level [dict merge $options [dict create pull $finder_pull vstart $start stop 3u saves $saves]]]
    lassign [decisions $table] decisions flips
    set regulating [measure::regulating_decisions $decisions $bench::enable_settle]
    set trip [measure::trip_level $regulating $bench::trip_spread]
    bench::say [format "trip level %.5f V within %.2f mV" [dict get $trip level] [expr {1e3 * [dict get $trip width]}]]
    return [dict get $trip level]
}

# Divider ratio at trim code 0
# A short operating point of the divider alone, with the output at 1.8 V.
proc quiescent::divider_ratio {} {
    set name quiescent_ratio
    set path [file join [bench::setting DIR] $name.sp]
    set channel [open $path w]
    puts $channel "mosdub $name
.include [bench::setting HEADER]
.include [bench::setting NETLIST]
vout vout 0 1.8
vin vin 0 [bench::setting VDD]
[bench::trim_sources 0]
xdivider vout vin 0 trim0 trim1 trim2 trim3 trim4 tap mosdub_divider
.control
op
let ratio = v(tap) / v(vout)
print ratio
.endc
.end"
    close $channel
    set log [file join [bench::setting DIR] $name.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        error "quiescent: ngspice failed on $name ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[string match -nocase "*error*" $text]} {
        error "quiescent: ngspice reported an error on $name, see $log"
    }
    if {![regexp {\mratio\s*=\s*(\S+)} $text -> ratio] || ![string is double -strict $ratio] || $ratio <= 0.0} {
        error "quiescent: no divider ratio in $log"
    }
    return $ratio
}

# Currents of the no-load run
# The VIN domain is every VIN-powered block but the core, the VOUT domain
# everything on VOUT but the output capacitor.
set quiescent::current_saves {
    input i(vsense) drivers i(vdrivers) pump i(vpump) logic i(vctrl)
    vin_sense i(vdivider_in)+i(vcomparator_in)+i(vprecharge_in)
    vout_sense i(vdivider_out)+i(vcomparator_out)+i(vprecharge_out)
}

# Find the trip level
set options [bench::step_options]
set level [quiescent::find_level $options]

# Run with no load from just above the trip level
# The run stops at the flip that completes the intervals that the figure
# needs. Where the output droops fast (ff_hot at 70 C) the first packet can
# fire before the first settled hold, and the figure drops it. The run is
# then made again to one packet more.
set saves [concat {vout v(vout) vin v(vin) phase_a v(phase_a) tick v(tick)} $quiescent::current_saves {
    flyb1 v(xpump.flyb1) flyb2 v(xpump.flyb2) plateb1 v(plateb1) plateb2 v(plateb2)}]
set vstart [format %.5f [expr {$level + $quiescent::start_margin}]]
foreach extra {0 1} {
    set name [expr {$extra ? "quiescent_noload_longer" : "quiescent_noload"}]
    set table [quiescent::run $name [dict merge $options [dict create pull 0 vstart $vstart \
        stop [format %.0fu [expr {1e6 * $quiescent::longest}]] saves $saves \
        flips [expr {$quiescent::minimum_intervals + 1 + $extra}]]]]

    # Find the whole intervals after the output settles
    set times [measure::column $table time]
    lassign [quiescent::decisions $table] decisions flips
    set packets [measure::settled_packets $decisions $flips $bench::enable_settle $bench::decision_period]
    if {[llength $packets] > $quiescent::minimum_intervals} break
    bench::say "the first packet came before the first settled hold, so the run goes on to one packet more"
}

# Check that every run drew the same mismatch
bench::same_mismatch $bench::witnesses
lassign [measure::interval_window $packets $quiescent::minimum_intervals] from to count
bench::say [format "%d whole packet intervals from %.3f us to %.3f us, each %s us long" $count \
    [expr {1e6 * $from}] [expr {1e6 * $to}] \
    [join [lmap a [lrange $packets 0 end-1] b [lrange $packets 1 end] {format %.2f [expr {1e6 * ($b - $a)}]}] ", "]]
bench::say "input current over each interval [join [lmap value [measure::interval_means $times [measure::column $table input] $packets] {format %.3f [expr {1e6 * $value}]}] ", "] uA"

# Check the held segment
# Segment B must still sit latched at the end, its first node at VIN and its
# second at VOUT.
set held [lmap name {flyb1 flyb2 plateb1 plateb2 vin vout} {lindex [measure::column $table $name] end}]
lassign $held node1 node2 plate1 plate2 vin vout
bench::say [format "held segment B at the end: flyb1 %.4f V, flyb2 %.4f V, plates %.3f V and %.3f V, VIN %.4f V, VOUT %.4f V" {*}$held]
if {abs($node1 - $vin) > 0.05 || abs($node2 - $vout) > 0.05 || $plate1 > 0.5 * $vin || $plate2 < 0.5 * $vin} {
    error "quiescent: segment B does not hold latched in phase 0"
}

# Average every current over the whole intervals
foreach name {input drivers pump logic vin_sense vout_sense} {
    set mean($name) [measure::window_mean $times [measure::column $table $name] $from $to]
}
measure::figure input_ua [expr {1e6 * $mean(input)}]
measure::figure vin_domain_ua [expr {1e6 * ($mean(drivers) + $mean(logic) + $mean(vin_sense))}]
measure::figure vout_domain_ua [expr {1e6 * $mean(vout_sense)}]
measure::figure core_ua [expr {1e6 * $mean(pump)}]
measure::figure intervals $count %d
