# mosdub ctrl timing from transistors

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set temp [bench::setting TEMP]

# Run the logic on transistors
# One full-load case in the high range gives both edges of both phases and
# of PRECHARGE within 2 us.
set saves {vin v(vin) tickd v(xdut.tickd) phase_a v(xdut.phase_a) phase_b v(xdut.phase_b) precharge v(xdut.precharge)}
set options [dict merge [bench::step_options] [dict create vin $vdd range 1 load 150e-6 vstart 1.80 stop 2u \
    code 0 saves $saves ctrl transistors]]
set table [bench::run calibrate $options]

# Time each output from the TICKD rise before it
# The event model puts a 10 ps flop and a buffer with separate rise and
# fall delays ahead of a linear ramp, whose midpoint comes half a ramp
# after it starts. A ramp is the 10 to 90 percent edge over 0.8.
set times [measure::column $table time]
set level [expr {0.5 * $vdd}]
set clock [measure::crossings $times [measure::column $table tickd] $level rise]
foreach output {phase_a phase_b precharge} {
    set values [measure::column $table $output]
    foreach direction {rise fall} {
        set middles [measure::crossings $times $values $level $direction]
        set lows [measure::crossings $times $values [expr {0.1 * $vdd}] $direction]
        set highs [measure::crossings $times $values [expr {0.9 * $vdd}] $direction]
        if {[llength $middles] == 0 || [llength $lows] != [llength $middles] || [llength $highs] != [llength $middles]} {
            error "ctrl_calibrate: $output has [llength $middles] ${direction}s with unmatched 10 and 90 percent crossings"
        }
        set delays {}
        set edges {}
        foreach middle $middles low $lows high $highs {
            set before [lmap edge $clock {expr {$edge < $middle ? $edge : [continue]}}]
            if {[llength $before] == 0} {
                error "ctrl_calibrate: a $direction of $output comes before the first TICKD rise"
            }
            lappend delays [expr {$middle - [lindex $before end]}]
            lappend edges [expr {abs($high - $low)}]
        }
        set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
        set ramp [expr {[tcl::mathop::+ {*}$edges] / [llength $edges] / 0.8}]
        set name [string toupper $output]
        bench::say [format "%s %s: %d edges, delay %.3f ns to %.3f ns, 10 to 90 percent %.3f ns" $output $direction \
            [llength $delays] [expr {1e9 * [tcl::mathfunc::min {*}$delays]}] [expr {1e9 * [measure::largest $delays]}] [expr {0.8e9 * $ramp}]]
        measure::figure ${direction}_delay_${name}_ns [expr {1e9 * ($delay - 11e-12 - 0.5 * $ramp)}]
        measure::figure ${direction}_${name}_ns [expr {1e9 * $ramp}]
    }
}
