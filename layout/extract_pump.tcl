# mosdub pump extraction

set root [file dirname [file dirname [file normalize [info script]]]]
set gds [file join $root build layout mosdub_pump.gds]
set work [file join $root build ip extract]
set netlist [file join $root build ip mosdub_pump.spice]
set ports {VIN VOUT GND PLATEA1 PLATEA2 PLATEB1 PLATEB2}

# Stop with a message
proc fail {text} {
    puts "extract mosdub_pump: $text"
    exit 1
}

# Read the drawn pump
crashbackups stop
drc off
if {![file readable $gds]} {
    fail "no layout at $gds"
}
file mkdir $work
file delete -force $netlist
gds read $gds
if {[cellname list exists mosdub_pump] eq 0} {
    fail "no cell mosdub_pump in $gds"
}

# Flatten it under its own name
# Signoff extracts the flattened GDS, so the parasitics of one cell's wires
# over another's are counted the same way here.
load mosdub_pump
cellname rename mosdub_pump mosdub_pump_drawn
flatten mosdub_pump
load mosdub_pump
box 0 0 0 0

# Make the port labels ports again
# The GDS keeps the labels but not their port flags, and flattening drops
# them anyway. Their order sets the order of the .subckt line.
foreach name $ports {
    if {[catch {findlabel $name} problem]} {
        fail "no label $name: $problem"
    }
    port make
}
set found {}
set index [port first]
while {$index >= 0} {
    lappend found [port $index name]
    set index [port $index next]
}
if {$found ne $ports} {
    fail "ports are '$found', expected '$ports'"
}
puts "ports $found"

# Extract capacitance only
# The settings are signoff's, so the netlist matches the one it simulates.
select top cell
expand
cd $work
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $netlist
if {![file exists $netlist] || [file size $netlist] == 0} {
    fail "no netlist written"
}
puts "wrote $netlist"
quit -noprompt
