# mosdub start-up bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]
set step [expr {0.6 / 76}]

# Trim at 1.2 V and 27 C
set trim_options {vin 1.2 temp 27 range 1 load 150e-6 code 0 stop 15u}
dict set trim_options saves [bench::case_saves]
set untrimmed [bench::case_figures [bench::run trim_code0 $trim_options] 150e-6]
set code [measure::trim_code [dict get $untrimmed mean] 1.800 $step]
bench::say "trim code $code"

# Start from a discharged output
# EN rises at 200 ns. The time runs from EN to 1.75 V.
set saves {vout v(vout) precharge v(xdut.precharge) vin v(vin)}
set options [dict create vin $vdd range 1 load 0 code $code vstart 0 stop 35u saves $saves]
set table [bench::run startup_discharged $options]
set times [measure::column $table time]
set vout [measure::column $table vout]
set crossing [measure::crossings $times $vout 1.75 rise]
if {[llength $crossing] == 0} {
    error "startup: the output did not reach 1.75 V within 35 us"
}
set level [expr {0.5 * $vdd}]
set precharge_end [measure::crossings $times [measure::column $table precharge] $level fall]
if {[llength $precharge_end] == 0} {
    error "startup: PRECHARGE never fell"
}
set precharged [measure::value_at $times $vout [lindex $precharge_end 0]]

# Re-enable with the output still charged
# EN falls at 2 us for 10 us, then rises again with VOUT near 1.8 V.
set options [dict create vin $vdd range 1 load 0 code $code vstart 1.8 stop 16u saves $saves \
    enable {pwl(0 0 200n 0 201n VIN 2u VIN 2.001u 0 12u 0 12.001u VIN)}]
set table [bench::run startup_reenable $options]
set times [measure::column $table time]
set vout [measure::column $table vout]
set after [lmap time $times value $vout {if {$time < 12e-6} continue; set value}]
set reenable_min [tcl::mathfunc::min {*}$after]

# Print the figures
measure::figure time_us [expr {1e6 * ([lindex $crossing 0] - 200e-9)}]
measure::figure precharge_v $precharged
measure::figure reenable_min_v $reenable_min
