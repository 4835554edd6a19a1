# Pump against the sizing tool

# Run the free-running pump at one condition in ngspice and print its mean
# output beside the sizing tool's. The plates are driven from the bench with
# 15 ns complementary edges, the edge of mosdub_drivers at typical.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build sizing]
file mkdir $folder

# Condition
set vin 1.2
set load 150e-6
set fclk 5e6
set cfly 80e-12

# Write the deck
puts "sizing check: simulating the pump at $vin V, [expr {$load * 1e6}] uA, tt"
set deck [file join $folder pump.sp]
set channel [open $deck w]
puts $channel "pump against the sizing tool
.lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $root/build/netlist/mosdub_core.spice
.include $root/build/netlist/mosdub_capbank.spice
.include $root/spice/mosdub_pump.spice
.option method=gear klu num_threads=1
vin vin 0 $vin
vplate1 plate1 0 pulse(0 $vin 0 15n 15n 85n 200n)
vplate2 plate2 0 pulse($vin 0 0 15n 15n 85n 200n)
xpump vin vout 0 plate1 plate2 plate1 plate2 mosdub_pump
cout vout esr 4.7n
resr esr 0 0.1
iload vout 0 $load
.ic v(vout) = 2.15
.control
tran 1n 6u
meas tran mean avg v(vout) from=4u to=6u
echo \"ngspice_vout = \$&mean\"
.endc
.end"
close $channel

# Run ngspice
if {[catch {exec ngspice -b $deck 2>@1} log]} {
    puts stderr "sizing check: ngspice failed: $log"
    exit 1
}
if {![regexp {ngspice_vout = ([0-9.eE+-]+)} $log -> simulated]} {
    puts stderr "sizing check: no mean output in the ngspice log"
    exit 1
}

# Evaluate the tool
# The tool takes the first-cut estimates of the plan, a top-plate parasitic
# of 3% of the flying capacitor and a bottom-plate one of 2%. The schematic
# pump carries only its devices' capacitance, because its wire loads come
# from the extracted layout, so the two can differ by some millivolts.
set tool [exec tclsh [file join $root tools pump_sizing.tcl] vin $vin iload $load fclk $fclk \
    cfly $cfly cpar [expr {0.03 * $cfly}] cbottom [expr {0.02 * $cfly}] cout 4.7e-9]
if {![regexp {vout = ([0-9.eE+-]+)} $tool -> predicted]} {
    puts stderr "sizing check: no vout from the sizing tool"
    exit 1
}

# Print both
puts [format "sizing check: tool %.4f V, ngspice %.4f V, difference %.1f mV" \
    $predicted $simulated [expr {1e3 * ($simulated - $predicted)}]]
