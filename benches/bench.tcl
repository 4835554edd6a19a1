# mosdub command bench library

source [file join [file dirname [info script]] .. tools measure.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read a setting from the sign-off tool
proc bench::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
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
proc bench::write_deck {name options} {
    variable root
    set defaults {vin 1.2 temp "" range 1 load 0 code 0 vstart 1.79 stop 15u
        enable {pwl(0 0 200n 0 201n VIN)} saves {} records {} extra {}}
    set options [dict merge $defaults $options]
    dict with options {}
    set enable [string map [list VIN $vin] $enable]
    set text "mosdub $name\n"
    append text ".include [setting HEADER]\n"
    append text ".include [setting NETLIST]\n"
    append text ".include $root/spice/mosdub_pump.spice\n"
    append text ".include $root/spice/mosdub.spice\n"
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    append text "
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

* Output capacitor with its ESR and the load
cout vout esr 4.7n
resr esr 0 0.1
iload vout 0 $load

xdut vin vout 0 clk vref en range trim0 trim1 trim2 trim3 trim4 mosdub
.ic v(vout) = $vstart
$extra

.control
set wr_singlescale
set wr_vecnames
save [join [dict values $saves] " "]
tran 1n $stop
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
    foreach pattern {{Error} {simulation interrupted} {Timestep too small} {doAnalyses}} {
        if {[string match -nocase "*$pattern*" $text]} {
            error "bench: ngspice reported '$pattern' on $name, see $log"
        }
    }
    say [format "%s took %.1f s" $name $seconds]
    return [measure::read_table [file join $folder $name.txt]]
}

# Node records of a regulation case
proc bench::case_saves {} {
    return {
        vout v(vout) vin v(vin) phase v(xdut.phase_a) iin i(vsense)
    }
}

# Figures of one regulation case
# Mean, ripple and efficiency are taken over whole packet intervals after
# the start-up burst.
proc bench::case_figures {table load} {
    set times [measure::column $table time]
    set vin [measure::column $table vin]
    set vout [measure::column $table vout]
    set level [expr {0.5 * [lindex $vin end]}]
    set packets [measure::packet_times $times [measure::column $table phase] $level 0.0]
    set regulating [measure::regulating_packets $packets 100e-9]
    lassign [measure::packet_window $regulating] start stop
    set mean [measure::window_mean $times $vout $start $stop]
    set ripple [measure::peak_to_peak $times $vout $start $stop]
    set input_power [measure::window_mean $times [lmap v $vin i [measure::column $table iin] {expr {$v * $i}}] $start $stop]
    set output_power [expr {$load * $mean}]
    set efficiency ""
    if {$load > 0} {
        set efficiency [measure::efficiency $output_power $input_power]
    }
    return [dict create mean $mean ripple $ripple efficiency $efficiency packets [llength $regulating]]
}
