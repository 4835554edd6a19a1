# mosdub start-up bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set saves [concat {vout v(vout) precharge v(xdut.precharge) vin v(vin)} [bench::core_saves]]

# Trim at 1.2 V and 27 C
# The trim run is the regulation bench's, with ctrl as event cells
# (doc/convergence.rst), and the start-up runs keep ctrl on transistors.
set code [dict get [bench::trim events] code]

# Start from a discharged output
# EN rises at 200 ns. The run stops once the output passes 1.76 V, and the
# time runs from EN to 1.75 V.
set options [dict merge [bench::step_options] [dict create vin $vdd range 1 load 0 code $code \
    vstart 0 stop 30u saves $saves stop_when "v(vout) > 1.76"]]
set table [bench::run startup_discharged $options]
set times [measure::column $table time]
set vout [measure::column $table vout]
set crossing [measure::crossings $times $vout 1.75 rise]
if {[llength $crossing] == 0} {
    error "startup: the output did not reach 1.75 V within 30 us"
}
set level [expr {0.5 * $vdd}]
set precharge_end [measure::crossings $times [measure::column $table precharge] $level fall]
if {[llength $precharge_end] == 0} {
    error "startup: PRECHARGE never fell"
}
set precharged [measure::value_at $times $vout [lindex $precharge_end 0]]
set stress [measure::stress $table $bench::core_pairs]
bench::say [format "start-up: 1.75 V at %.2f us, core stress %.3f V" [expr {1e6 * ([lindex $crossing 0] - 200e-9)}] $stress]

# Re-enable with the output still charged
# EN falls at 0.5 us for 2 us, then rises again with VOUT near 1.8 V.
set options [dict merge [bench::step_options] [dict create vin $vdd range 1 load 0 code $code \
    vstart 1.8 stop 4u saves $saves enable {pwl(0 0 200n 0 201n VIN 0.5u VIN 0.501u 0 2.5u 0 2.501u VIN)}]]
set table [bench::run startup_reenable $options]
set times [measure::column $table time]
set vout [measure::column $table vout]
set after [lmap time $times value $vout {if {$time < 2.5e-6} continue; set value}]
set reenable_min [tcl::mathfunc::min {*}$after]
set stress [expr {max($stress, [measure::stress $table $bench::core_pairs])}]
bench::say [format "re-enable: lowest output %.4f V, core stress so far %.3f V" $reenable_min $stress]

# Print the figures
measure::figure time_us [expr {1e6 * ([lindex $crossing 0] - 200e-9)}]
measure::figure precharge_v $precharged
measure::figure reenable_min_v $reenable_min
measure::figure trim_code $code %d
measure::figure stress_max_v $stress
