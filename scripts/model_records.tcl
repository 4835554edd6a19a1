# mosdub model records

# The records that are too long for CI, from the real-number model with
# the parameters of each corner's block runs: the no-load packet interval
# at every corner, the output spectrum over 1.3 ms at 150 uA, and the
# trimmed error of every code. The block runs are those of the model bench,
# one signoff run a corner in a folder of its own.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model.tcl]
source [file join $root tools spectrum.tcl]
source [file join $root tools trim.tcl]

set folder [file join $root build model records]
file mkdir $folder

# Read the options
# -reuse takes the block runs of an earlier run where they exist, and
# -only runs some of the sections: blocks, noload, spectrum, codes, rows.
set sections {blocks noload spectrum codes rows}
set reuse 0
foreach {option value} $argv {
    switch -- $option {
        -only {set sections $value}
        -reuse {set reuse $value}
        default {error "model_records: unknown option $option"}
    }
}
set corners {tt ss_cold ff_hot}
set supplies {tt 1.2 ss_cold 1.1 ff_hot 1.4}

# Say what the script is doing
proc say {text} {
    puts stderr "model_records: $text"
}

# Run the model bench at every corner
# The three runs go in parallel, one folder each.
set jobs {}
foreach corner $corners {
    set out [file join $folder $corner]
    set log [file join $folder bench_$corner.txt]
    if {$reuse && [file exists $log]} continue
    say "block runs at $corner"
    lappend jobs $corner [open "|signoff sim [file join $root sweeps model.toml] model_agreement --corner $corner --at vdd=[dict get $supplies $corner] --out $out 2>@1" r]
}
foreach {corner channel} $jobs {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        error "model_records: the model bench failed at $corner ($message)\n$text"
    }
    set log [open [file join $folder bench_$corner.txt] w]
    puts $log $text
    close $log
}
set bench [dict create]
foreach corner $corners {
    set log [open [file join $folder bench_$corner.txt] r]
    set text [read $log]
    close $log
    if {![regexp -line "^model_agreement $corner\[^:\]*: (.*)\$" $text -> line]} {
        error "model_records: the model bench printed no figures at $corner"
    }
    foreach pair [split $line ,] {
        lassign [split [string trim $pair] =] name value
        dict set bench $corner $name $value
    }
}

# Read each corner's parameters
set parameters [dict create]
foreach corner $corners {
    set path [lindex [glob -nocomplain [file join $folder $corner spec model_agreement ${corner}* model_parameters.txt]] 0]
    if {$path eq "" || ![file readable $path]} {
        error "model_records: no parameters for $corner in [file join $folder $corner]"
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 2} {
            dict set parameters $corner {*}$line
        }
    }
    close $channel
    if {[dict size [dict get $parameters $corner]] != 9} {
        error "model_records: $path does not hold the nine parameters"
    }
}

set report [open [file join $folder records_[join $sections _].txt] w]
proc record {text} {
    global report
    puts $report $text
    puts $text
}
record "Records from the real-number model (model/mosdub.sv), with the parameters of each corner's block runs"
record ""

# Record the block runs and the agreement
if {"blocks" in $sections} {
record "Block runs and agreement at each corner's own supply, 150 uA, high range, code 0"
record [format "%-8s %9s %9s %9s %9s %8s %8s %8s %8s %9s %8s %8s %8s" corner pmos_a nmos_a pmos_b nmos_b \
    fly_a fly_b top% bottom% offset_mv model% trans% pump_ua]
foreach corner $corners {
    set b [dict get $bench $corner]
    record [format "%-8s %9.1f %9.1f %9.1f %9.1f %8.2f %8.2f %8.3f %8.3f %9.3f %8.2f %8.2f %8.1f" $corner \
        [dict get $b pmos_a_ohm] [dict get $b nmos_a_ohm] [dict get $b pmos_b_ohm] [dict get $b nmos_b_ohm] \
        [dict get $b fly_a_pf] [dict get $b fly_b_pf] [dict get $b top_ratio_pct] [dict get $b bottom_ratio_pct] \
        [dict get $b offset_mv] [dict get $b efficiency_model_pct] [dict get $b efficiency_transistor_pct] \
        [dict get $b pump_current_ua]]
}
record ""
}

# Record the no-load packet interval
# The model draws only the divider's 0.23 uA with no load, and leaves out
# the comparator's current from VOUT, so its intervals are upper bounds.
# The high range at ff_hot and 1.4 V takes about 400 us a packet, so the
# window holds 1,600 us.
if {"noload" in $sections} {
record "No-load packet interval and mean output, code 0, at each corner's own supply"
record [format "%-8s %-6s %12s %10s %10s" corner range interval_us mean_v ripple_mv]
foreach corner $corners {
    foreach range {1 0} {
        set name [expr {$range ? "high" : "low"}]
        say "no load, $name range, $corner"
        set figures [model::run [dict get $parameters $corner] steady [dict create vin [dict get $supplies $corner] \
            load 0 range $range settle_us 50 window_us 1600 tag _noload_${corner}_$name] $folder]
        record [format "%-8s %-6s %12.2f %10.5f %10.2f" $corner $name [dict get $figures interval_us] \
            [dict get $figures mean_v] [dict get $figures ripple_mv]]
    }
}
record ""
}

# Record the output spectrum
# 65536 samples 20 ns apart, 1.31 ms, at 150 uA in the high range. The
# tones are listed against the 5 MHz clock.
if {"spectrum" in $sections} {
foreach {corner vin} {tt 1.2 ff_hot 1.4} {
    say "spectrum at $corner, $vin V"
    set samples [file join $folder samples_$corner.txt]
    model::run [dict get $parameters $corner] spectrum [dict create vin $vin load 150e-6 settle_us 20 \
        window_us 1310.72 samples $samples tag _spectrum_$corner] $folder
    set pairs [spectrum::amplitudes [spectrum::read_samples $samples] 20e-9]
    set channel [open [file join $folder spectrum_$corner.csv] w]
    puts $channel "frequency_hz,amplitude_dbv"
    foreach {frequency amplitude} $pairs {
        if {$frequency == 0.0} continue
        puts $channel [format "%.1f,%.2f" $frequency [expr {20.0 * log10(max($amplitude, 1e-12))}]]
    }
    close $channel
    record "Largest tones of the output at $corner, $vin V, 150 uA, high range, over 1.31 ms"
    record [format "%12s %10s %12s" frequency_khz amplitude_mv over_5mhz]
    foreach {frequency amplitude} [spectrum::tones $pairs 8] {
        record [format "%12.1f %10.3f %12.4f" [expr {$frequency / 1e3}] [expr {1e3 * $amplitude}] [expr {$frequency / 5e6}]]
    }
    record ""
}
}

# Record the trimmed error of every code
# For each code, the comparator offset is moved so that the untrimmed
# output calls for that code. The part is trimmed from one untrimmed run at
# 1.2 V and 150 uA, then run with its code at 1.1 V and 1.4 V in both
# ranges at full load and no load. The switch resistances stay those of
# 1.2 V, so the line figures are approximate.
set step [expr {0.6 / 76}]
set ratio [expr {76 / 228.5}]
if {"codes" in $sections} {
set base [dict get $parameters tt]
say "untrimmed at tt"
set centre [dict get [model::run $base steady {vin 1.2 load 150e-6 settle_us 10 window_us 20 tag _trim} $folder] mean_v]
record "Trimmed error of every code at tt, worst of both ranges at full and no load, 1.1 V and 1.4 V"
record [format "%5s %12s %5s %12s %12s" target untrimmed_v code worst_mv worst_case]
set worst_all 0.0
for {set target -16} {$target <= 15} {incr target} {
    set shift [expr {(1.800 - $target * $step) - $centre}]
    set offset [expr {[dict get $base OFFSET_V] + $shift * $ratio}]
    set part [dict replace $base OFFSET_V $offset]
    say "code $target"
    set untrimmed [dict get [model::run $part steady {vin 1.2 load 150e-6 settle_us 10 window_us 20 tag _trim} $folder] mean_v]
    set code [trim::code $untrimmed]
    set worst 0.0
    set worst_case ""
    foreach vin {1.1 1.4} {
        foreach {range load window} {1 150e-6 20 1 0 400 0 20e-6 40 0 0 400} {
            set figures [model::run $part steady [dict create vin $vin load $load range $range code $code \
                settle_us 10 window_us $window tag _trim] $folder]
            set error [expr {1e3 * ([dict get $figures mean_v] - 1.800)}]
            if {abs($error) > abs($worst)} {
                set worst $error
                set worst_case "${vin}V,[expr {$range ? "high" : "low"}],[expr {$load > 0 ? "full" : "none"}]"
            }
        }
    }
    if {abs($worst) > $worst_all} {
        set worst_all [expr {abs($worst)}]
    }
    record [format "%5d %12.5f %5d %12.2f %12s" $target $untrimmed $code $worst $worst_case]
}
record [format "Largest trimmed error over the codes: %.2f mV" $worst_all]
record ""
}

# Record the rows of the specification
# Each corner is trimmed as the regulation bench trims it, from one
# untrimmed run at 1.2 V and 150 uA, and then run as its rows ask: the
# trimmed error at 1.1 V and 1.4 V, the ripple at 150 uA and 1.4 V, and
# the efficiencies at 1.2 V. The start-up runs from 0 V at 1.1 V with no
# load. The model has no threshold in its output switches, so its start-up
# is optimistic. A no-load case at ff_hot and 1.4 V takes about 400 us a
# packet, so its window holds 1,600 us. The codes above run at tt, whose
# packets come within about 220 us, and keep 400 us.
if {"rows" in $sections} {
record "Rows of the specification from the model at each corner"
record [format "%-8s %5s %12s %12s %10s %10s %10s %10s" corner code error_1v1_mv error_1v4_mv ripple_mv eff_high eff_low startup_us]
foreach corner $corners {
    set part [dict get $parameters $corner]
    say "rows at $corner"
    set untrimmed [dict get [model::run $part steady {vin 1.2 load 150e-6 settle_us 10 window_us 20 tag _rows} $folder] mean_v]
    set code [trim::code $untrimmed]
    set errors {}
    foreach vin {1.1 1.4} {
        set worst 0.0
        foreach {range load window} {1 150e-6 20 1 0 1600 0 20e-6 40 0 0 1600} {
            set figures [model::run $part steady [dict create vin $vin load $load range $range code $code \
                settle_us 10 window_us $window tag _rows] $folder]
            set error [expr {1e3 * ([dict get $figures mean_v] - 1.800)}]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
        }
        lappend errors $worst
    }
    set ripple [dict get [model::run $part steady [dict create vin 1.4 load 150e-6 code $code settle_us 10 window_us 20 tag _rows] $folder] ripple_mv]
    set high [dict get [model::run $part steady [dict create vin 1.2 load 150e-6 code $code settle_us 10 window_us 20 tag _rows] $folder] efficiency_pct]
    set low [dict get [model::run $part steady [dict create vin 1.2 load 20e-6 range 0 code $code settle_us 10 window_us 40 tag _rows] $folder] efficiency_pct]
    set startup [dict get [model::run $part startup [dict create vin 1.1 load 0 code $code vstart 0 settle_us 0.2 window_us 30 tag _rows] $folder] time_us]
    record [format "%-8s %5d %12.2f %12.2f %10.2f %10.2f %10.2f %10.2f" $corner $code {*}$errors $ripple $high $low $startup]
}
record ""
}
close $report
say "records in [file join $folder records_[join $sections _].txt]"
