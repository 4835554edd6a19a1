# mosdub command bench library

source [file join [file dirname [info script]] .. tools measure.tcl]
source [file join [file dirname [info script]] flip_counter.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable witnesses [dict create]
}

# Read a setting from the sign-off tool
proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

# Name of a net inside the pump
# The pump is simulated extracted, where a net of a slice is flat, so
# xslice0.nw1 becomes xslice0_nw1. A schematic netlist keeps the hierarchy.
proc bench::pump_net {name} {
    set channel [open [setting NETLIST] r]
    set text [read $channel]
    close $channel
    set flat [string map {. _} $name]
    if {[regexp -nocase "\\m$flat\\M" $text]} {
        return $flat
    }
    return $name
}

# Step control of the run
# The slow process regenerates later and takes the slow window, and the
# fast process regenerates quickest and takes the fast one. A bench
# started with -fine halves the step control, for the convergence study:
# the window's spacing and trtol both halve.
proc bench::step_options {} {
    set window step_window
    if {[setting PROCESS] eq "ss"} {
        set window step_window_slow
    } elseif {[setting PROCESS] eq "ff"} {
        set window step_window_fast
    }
    if {"-fine" in $::argv} {
        return [list window ${window}_fine trtol 0.5]
    }
    return [list window $window trtol ""]
}

# Whether the run draws mismatch
# A mismatch sample's header switches the kit's mismatch on.
proc bench::mismatch {} {
    set channel [open [setting HEADER] r]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line {^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$} $text]
}

# Say what the bench is doing
proc bench::say {text} {
    puts stderr "[file tail $::argv0]: $text"
}

# Trim pin levels for a two's complement code
proc bench::trim_sources {code} {
    set bits [expr {$code & 31}]
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        if {($bits >> $bit) & 1} {
            lappend lines "rtrim$bit vin trim$bit 1k"
        } else {
            lappend lines "rtrim$bit trim$bit 0 1k"
        }
    }
    return [join $lines \n]
}

# Write a deck of the whole regulator
# The front end is that of every bench: a cell model on VIN, CLK from a kit
# inverter, VREF through 10 kohm, 4.7 nF with 0.1 ohm and a current sink.
# pull adds to the load for the whole run, so that a no-load case finds its
# trip level quickly (measure::noload_mean). window names the step window
# subcircuit (scripts/step_window.tcl).
proc bench::write_deck {name options} {
    variable root
    variable output_capacitance
    set defaults {vin 1.2 temp "" range 1 load 0 pull 0 code 0 vstart 1.80 stop 6u
        enable {pwl(0 0 200n 0 201n VIN)} saves {} extra {} window step_window trtol ""
        stop_when "" ctrl transistors}
    set options [dict merge $defaults $options]
    dict with options {}
    set enable [string map [list VIN $vin] $enable]
    set text "mosdub $name\n"
    append text ".include [setting HEADER]\n"
    append text ".include [setting NETLIST]\n"
    if {$ctrl eq "events"} {
        append text ".include [events_top $vin $temp]\n"
        append text ".include $root/build/ctrl/mosdub_ctrl_events.spice\n"
    } elseif {$ctrl eq "transistors"} {
        append text ".include $root/spice/mosdub.spice\n"
    } else {
        error "bench: ctrl is '$ctrl', expected transistors or events"
    }
    append text ".include $root/build/step_window.spice\n"
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    if {$trtol ne ""} {
        append text ".options trtol=$trtol\n"
    }
    append text "
* Step window over the comparator's regeneration
xwindow $window

* Cell model on VIN
vcell emf 0 $vin
rcell emf cell 10
cpin cell 0 1u
vsense cell vin 0

* Clock from a kit inverter with 1 ns input edges
vclock clockin 0 pulse(0 $vin 0 1n 1n 99n 200n)
xclock clockin 0 0 vin vin clk sky130_fd_sc_hd__inv_1

* Reference through 10 kohm
vreference reference 0 {vref}
rreference reference vref 10k

* Enable, range and trim
venable enablesource 0 $enable
renable enablesource en 1k
vrange rangesource 0 [expr {$range * $vin}]
rrange rangesource range 1k
[trim_sources $code]

* Output capacitor with its ESR, the load and the bench pull
cout vout esr $output_capacitance
resr esr 0 0.1
iload vout 0 [expr {$load + $pull}]

xdut vin vout 0 clk vref en range trim0 trim1 trim2 trim3 trim4 mosdub
.ic v(vout) = $vstart
[latched_state $vin $vstart]
$extra

.control
set wr_singlescale
set wr_vecnames
save [join [dict values $saves] " "]
[expr {$stop_when eq "" ? "" : "stop when $stop_when"}]
tran 1n $stop
print [witness_vectors]
"
    foreach {vector expression} $saves {
        append text "let $vector = $expression\n"
    }
    append text "wrdata [file join [setting DIR] $name.txt] [join [dict keys $saves] " "]\n"
    append text ".endc\n.end\n"
    set path [file join [setting DIR] $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Latched state of the flying nodes
# With both phases at 0 after reset, plate 1 of each segment is low and
# plate 2 high, so node 1 holds at VIN and node 2 at the output. Without
# these the operating point puts both nodes of a held segment at one level,
# where both switches of each side conduct. A discharged output has no
# latched state to give, so the precharge sets the nodes.
proc bench::latched_state {vin vstart} {
    if {$vstart < $vin} {
        return ""
    }
    set nodes {}
    foreach segment {a b} {
        lappend nodes "v(xdut.xpump.fly${segment}1) = $vin" "v(xdut.xpump.fly${segment}2) = $vstart"
    }
    return ".ic [join $nodes]"
}

# Top level with the logic as event cells
# The copy replaces the transistor netlist of ctrl by its event model
# (scripts/netlist_to_events.tcl), timed for this process, supply and
# temperature from the transistor runs in benches/ctrl_timing.tcl.
proc bench::events_top {vin temp} {
    variable root
    source [file join $root benches ctrl_timing.tcl]
    set key [list [setting PROCESS] [format %.2f $vin] [format %g [expr {$temp eq "" ? [setting TEMP] : $temp}]]]
    if {![dict exists $::ctrl_timing::table $key]} {
        error "bench: no event timing for ctrl at $key in benches/ctrl_timing.tcl"
    }
    set parameters "vdd=$vin"
    dict for {name value} [dict get $::ctrl_timing::table $key] {
        append parameters " $name=${value}n"
    }
    set channel [open [file join $root spice mosdub.spice] r]
    set text [read $channel]
    close $channel
    set pattern {\n(xctrl [^\n]*) mosdub_ctrl\n}
    if {![regexp $pattern $text -> instance]} {
        error "bench: spice/mosdub.spice has no xctrl instance of mosdub_ctrl"
    }
    regsub $pattern $text "\n$instance mosdub_ctrl_events $parameters\n" text
    set path [file join [setting DIR] mosdub_events.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Mismatch witness of a run
# The threshold shifts that mismatch draws for the two input devices of the
# comparator set most of its offset. Every run of one sample must draw the
# same, so each deck prints them and the bench compares them.
proc bench::witness_vectors {} {
    set devices {xdut.xcomparator.xminput_tap xdut.xcomparator.xminput_ref}
    return [join [lmap device $devices {format "@m.%s.msky130_fd_pr__pfet_01v8\[delvto\]" $device}]]
}

# Read the witness from an ngspice log
# The result is the difference of the two threshold shifts in volts.
proc bench::witness_from_log {text} {
    foreach side {tap ref} {
        set pattern "@m\\.xdut\\.xcomparator\\.xminput_$side\\.msky130_fd_pr__pfet_01v8\\\[delvto\\\]\\s*=\\s*(\\S+)"
        if {![regexp -nocase $pattern $text -> value($side)] || ![string is double -strict $value($side)]} {
            error "bench: the log holds no mismatch witness for the $side input device"
        }
    }
    return [expr {$value(tap) - $value(ref)}]
}

# Check that every run of a sample drew the same mismatch
# witnesses maps run names to witnesses from bench::witness_from_log.
proc bench::same_mismatch {witnesses} {
    set first [lindex [dict values $witnesses] 0]
    dict for {name witness} $witnesses {
        if {abs($witness - $first) > 1e-9} {
            error [format "bench: run %s drew a witness of %.4f mV, the first run %.4f mV, so the runs of this sample differ in mismatch" \
                $name [expr {1e3 * $witness}] [expr {1e3 * $first}]]
        }
    }
    return $first
}

# Run one deck and read its record
# Any ngspice error fails the bench, because a half-run record would give
# figures from a broken simulation.
proc bench::run {name options} {
    set deck [write_deck $name $options]
    set folder [setting DIR]
    set log [file join $folder $name.log]
    say "simulating $name"
    set start [clock milliseconds]
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "bench: ngspice failed on $name ($message), see $log"
    }
    # Accept only the pause that a stop condition asks for
    # ngspice ends a run that meets its stop condition with an interrupt,
    # whose doAnalyses line is either a pause or an iteration count.
    if {[dict exists $options stop_when] && [dict get $options stop_when] ne ""} {
        regsub {condition met: stop[^\n]*\n\s*doAnalyses:[^\n]*\n\s*tran simulation interrupted} $text {} text
    }
    foreach pattern {{Error} {simulation interrupted} {Timestep too small} {doAnalyses}} {
        if {[string match -nocase "*$pattern*" $text]} {
            error "bench: ngspice reported '$pattern' on $name, see $log"
        }
    }
    variable witnesses
    dict set witnesses $name [witness_from_log $text]
    say [format "%s took %.1f s" $name $seconds]
    return [measure::read_table [file join $folder $name.txt]]
}

# Node records of a regulation case
proc bench::case_saves {} {
    return {
        vout v(vout) vin v(vin) phase_a v(xdut.phase_a) phase_b v(xdut.phase_b)
        tick v(xdut.tick) tickd v(xdut.tickd) iin i(vsense)
    }
}

# Terminal pairs of the core devices
# Gates sit on the partner flying node (and on VOUT or a flying node for the
# n-well switches), so these pairs cover every gate-to-source, gate-to-drain
# and gate-to-body voltage of a slice. The switch n-wells are read in
# slice 0 only, because those of segment B carry no names in the extracted
# netlist. They follow the same rule as those of segment A.
set bench::core_pairs {
    {flya1 flya2} {flya1 vin} {flya2 vin} {flya1 vout} {flya2 vout}
    {flya2 nwa1} {flya1 nwa2} {vout nwa1} {vout nwa2} {flya1 nwa1} {flya2 nwa2}
    {flyb1 flyb2} {flyb1 vin} {flyb2 vin} {flyb1 vout} {flyb2 vout}
}

# Node records of the core devices
proc bench::core_saves {} {
    return [list \
        flya1 v(xdut.xpump.flya1) flya2 v(xdut.xpump.flya2) \
        flyb1 v(xdut.xpump.flyb1) flyb2 v(xdut.xpump.flyb2) \
        nwa1 v(xdut.xpump.[pump_net xslice0.nw1]) nwa2 v(xdut.xpump.[pump_net xslice0.nw2])]
}

# Decision period, one TICKD at 5 MHz CLK
set bench::decision_period 100e-9

# Output capacitor of the bench
set bench::output_capacitance 4.7e-9

# End of the enable sequence
# EN rises at 200 ns, and the synchroniser, the precharge and its end take
# a TICKD each, so no decision before 450 ns comes from the comparator.
set bench::enable_settle 450e-9

# Spread of the trip level between strobes
# Decisions near the threshold may disagree by this much, about three times
# the hysteresis that the comparator bench shows at ss_cold.
set bench::trip_overlap 0.25e-3

# Spread of the trip level under the no-load pull
# The tap lags a packet by about a decision, so the output at which the
# comparator trips moves with the output's recent history. At 1.1 V in the
# low range a packet lifts the output by about two droops of the 20 uA
# pull, and over the eight mismatch samples a pump came up to 0.45 mV above
# a hold. The no-load mean takes the middle of the bracket, so it moves by at
# most half this spread. packets_per_decision keeps trip_overlap.
set bench::trip_spread 0.6e-3

# Figures of one regulation case
# With a load, mean, ripple and efficiency are taken over whole packet
# intervals after the first skipped decision. With no load the mean comes
# from the trip level and the lift of a packet (measure::noload_mean).
# late counts phase flips away from the clock (measure::late_flips), burst
# the most packets that one crossing of the trip level fired once the pump
# regulates, share the part of those decisions that pumped, and pump_level
# the highest output at which a decision pumped.
proc bench::case_figures {table load} {
    variable output_capacitance
    variable decision_period
    variable enable_settle
    variable trip_overlap
    variable trip_spread
    set times [measure::column $table time]
    set vin [measure::column $table vin]
    set vout [measure::column $table vout]
    set level [expr {0.5 * [lindex $vin end]}]
    set flips_a [measure::crossings $times [measure::column $table phase_a] $level both]
    set flips_b [measure::crossings $times [measure::column $table phase_b] $level both]
    set strobes [measure::crossings $times [measure::column $table tick] $level rise]
    set clock_rises [measure::crossings $times [measure::column $table tickd] $level rise]
    set clock_falls [measure::crossings $times [measure::column $table tickd] $level fall]
    set decisions [measure::decisions $times $vout $strobes $flips_a]
    set regulating [measure::regulating_decisions $decisions $enable_settle]
    set pumping [lmap decision $regulating {
        if {![lindex $decision 2]} continue
        lindex $decision 1
    }]
    set figures [dict create \
        late [measure::late_flips $clock_rises $clock_falls [concat $flips_a $flips_b] 3e-9] \
        burst [measure::packets_per_decision $regulating $trip_overlap] \
        packets [llength $pumping] share [expr {double([llength $pumping]) / [llength $regulating]}] \
        ripple "" efficiency "" intervals "" \
        pump_level [expr {[llength $pumping] ? [measure::largest $pumping] : [lindex $vout end]}]]
    if {$load == 0} {
        set noload [measure::noload_mean $decisions $enable_settle $trip_spread]
        return [dict merge $figures $noload]
    }
    set packets [measure::regulating_packets $flips_a $decision_period]
    dict set figures intervals [expr {[llength $packets] - 1}]
    lassign [measure::packet_window $packets] start stop
    set mean [measure::window_mean $times $vout $start $stop]
    set input_power [measure::window_mean $times [lmap v $vin i [measure::column $table iin] {expr {$v * $i}}] $start $stop]

    # Count the energy left on the output capacitor
    # Packets fire at outputs up to one droop apart, so the output can end
    # the window a fraction of a millivolt from where it began. At light
    # load that energy is a few percent of what the load took.
    set first [measure::value_at $times $vout $start]
    set last [measure::value_at $times $vout $stop]
    set stored [expr {0.5 * $output_capacitance * ($last * $last - $first * $first)}]
    dict set figures mean $mean
    dict set figures ripple [measure::peak_to_peak $times $vout $start $stop]
    dict set figures efficiency [measure::efficiency [expr {$load * $mean + $stored / ($stop - $start)}] $input_power]
    return $figures
}

# Run the cases of the function and regulation benches
# Full-load cases start at 1.80 V and keep 2.5 us to 6 us of regulation,
# the longer in the low range, whose packets come less often.
# Each no-load case runs with a 20 uA pull, which moves the output by under
# 0.5 mV a decision, so the trip level is found within that. It starts
# 8 mV above the highest output at which the full-load case of its range
# pumped, so that its first settled decision holds. That output lay up to
# 3 mV under the no-load trip level at 1.4 V, and the output falls 2.3 mV
# before the first settled decision. The first packet comes within about
# 2 us. options go
# to every case, and changes maps a case to options of its own. names picks
# cases, all four by default. With terminal pairs, each case also gives the
# largest voltage across them as stress.
proc bench::run_cases {prefix options {pairs {}} {names {}} {changes {}}} {
    set cases {
        high_full   {range 1 load 150e-6 pull 0 vstart 1.80 stop 4u}
        high_noload {range 1 load 0 pull 20e-6 stop 3.5u}
        low_full    {range 0 load 20e-6 pull 0 vstart 1.80 stop 7.5u}
        low_noload  {range 0 load 0 pull 20e-6 stop 3.5u}
    }
    if {[llength $names] == 0} {
        set names [dict keys $cases]
    }
    set results [dict create]
    foreach name $names {
        if {![dict exists $cases $name]} {
            error "bench: no case $name"
        }
        set case [dict get $cases $name]
        if {[dict exists $changes $name]} {
            set case [dict merge $case [dict get $changes $name]]
        }
        if {[dict get $case load] == 0} {
            set full [string map {noload full} $name]
            if {![dict exists $results $full]} {
                error "bench: case $name needs $full before it"
            }
            dict set case vstart [format %.4f [expr {[dict get $results $full pump_level] + 0.008}]]
        }
        set table [run ${prefix}_$name [dict merge $options $case]]
        set figures [case_figures $table [dict get $case load]]
        if {[llength $pairs]} {
            dict set figures stress [measure::stress $table $pairs]
        }
        say [format "%s mean %.4f V over %d packets, longest burst %d, late flips %d" $name \
            [dict get $figures mean] [dict get $figures packets] [dict get $figures burst] [dict get $figures late]]
        dict set results $name $figures
    }
    return $results
}

# Mean of a full-length no-load run
# The run starts margin above the trip level of the short case, with no
# load and no pull and every segment latched, and an event-cell counter on
# PHASE_A stops it at the packet that completes minimum whole intervals
# after the output settles. Where the first packet fires before the first
# settled hold, the run is made again to one packet more. Returns the mean
# output and input current over those intervals, their count, and the
# packet times.
proc bench::noload_full {name options trip minimum longest margin} {
    variable enable_settle
    variable decision_period
    set vdd [dict get $options vin]
    set saves [concat [dict get $options saves] {flips v(flips)}]
    foreach extra {0 1} {
        set run [expr {$extra ? "${name}_longer" : $name}]
        set table [run $run [dict merge $options [dict create load 0 pull 0 \
            vstart [format %.5f [expr {$trip + $margin}]] stop $longest saves $saves \
            extra [flip_counter xdut.phase_a $vdd] stop_when [flip_stop [expr {$minimum + 1 + $extra}]]]]]
        set times [measure::column $table time]
        set vout [measure::column $table vout]
        set level [expr {0.5 * [lindex [measure::column $table vin] end]}]
        set phase_flips [measure::crossings $times [measure::column $table phase_a] $level both]
        set strobes [measure::crossings $times [measure::column $table tick] $level rise]
        set decisions [measure::decisions $times $vout $strobes $phase_flips]
        set packets [measure::settled_packets $decisions $phase_flips $enable_settle $decision_period]
        if {[llength $packets] > $minimum} break
        say "the first packet came before the first settled hold, so the run goes on to one packet more"
    }
    lassign [measure::interval_window $packets $minimum] from to count
    say [format "%s: %d whole intervals from %.2f us to %.2f us, each %s us long" $name $count \
        [expr {1e6 * $from}] [expr {1e6 * $to}] \
        [join [lmap a [lrange $packets 0 end-1] b [lrange $packets 1 end] {format %.2f [expr {1e6 * ($b - $a)}]}] ", "]]
    return [dict create mean [measure::window_mean $times $vout $from $to] \
        input [measure::window_mean $times [measure::column $table iin] $from $to] \
        count $count from $from to $to]
}

# Trim a part
# The part is trimmed once at 1.2 V and 27 C, high range, 150 uA, from one
# untrimmed measurement of its mean output.
proc bench::trim {{ctrl transistors}} {
    variable root
    source [file join $root tools trim.tcl]
    set options [dict merge [step_options] {range 1 load 150e-6 pull 0 vstart 1.80 stop 4u
        vin 1.2 temp 27 code 0} [dict create saves [case_saves] ctrl $ctrl]]
    set figures [case_figures [run trim_code0 $options] 150e-6]
    set mean [dict get $figures mean]
    set code [::trim::code $mean]
    say [format "untrimmed %.4f V at the trim condition, code %d" $mean $code]
    return [dict create untrimmed $mean code $code]
}
