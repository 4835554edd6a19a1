# mosdub function bench

source [file join [file dirname [info script]] bench.tcl]

set vdd [bench::setting VDD]

# Terminal pairs of the core devices
# Gates sit on the partner flying node (and on VOUT or a flying node for the
# n-well switches), so these pairs cover every gate-to-source, gate-to-drain
# and gate-to-body voltage of a slice. The switch n-wells are read in
# slice 0 only, because those of segment B carry no names in the extracted
# netlist. They follow the same rule as those of segment A.
set core_pairs {
    {flya1 flya2} {flya1 vin} {flya2 vin} {flya1 vout} {flya2 vout}
    {flya2 nwa1} {flya1 nwa2} {vout nwa1} {vout nwa2} {flya1 nwa1} {flya2 nwa2}
    {flyb1 flyb2} {flyb1 vin} {flyb2 vin} {flyb1 vout} {flyb2 vout}
}
set saves [concat [bench::case_saves] [list \
    flya1 v(xdut.xpump.flya1) flya2 v(xdut.xpump.flya2) \
    flyb1 v(xdut.xpump.flyb1) flyb2 v(xdut.xpump.flyb2) \
    nwa1 v(xdut.xpump.[bench::pump_net xslice0.nw1]) nwa2 v(xdut.xpump.[bench::pump_net xslice0.nw2])]]

# Run the four cases untrimmed at the corner's supply
set options [dict merge [bench::step_options] [dict create vin $vdd code 0 saves $saves]]
set results [bench::run_cases function $options $core_pairs]

# Print the figures
set errors [lmap {name figures} $results {expr {1e3 * ([dict get $figures mean] - 1.800)}}]
measure::figure error_mv [expr {abs([measure::worst $errors])}]
measure::figure stress_max_v [measure::largest [lmap {name figures} $results {dict get $figures stress}]]
measure::figure packets_max [measure::largest [lmap {name figures} $results {dict get $figures burst}]] %d
measure::figure late_flips [tcl::mathop::+ {*}[lmap {name figures} $results {dict get $figures late}]] %d
dict for {name figures} $results {
    measure::figure mean_${name}_v [dict get $figures mean] %.5f
}
measure::figure ripple_high_mv [expr {1e3 * [dict get $results high_full ripple]}]
measure::figure efficiency_high_pct [expr {100 * [dict get $results high_full efficiency]}]
measure::figure efficiency_low_pct [expr {100 * [dict get $results low_full efficiency]}]
