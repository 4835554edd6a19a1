# Doubler core schematic

# Types out mosdub_core.sch beside this script. The two halves of the slice
# are mirror images about x = 500, so each wire of the left half is drawn
# once with its net on each side. Gates meet the opposite flying node
# through a crossing of wires, and crossing wires do not connect in xschem.
# Devices are written in the order of the netlist that the benches use.

source [file join [file dirname [info script]] schematic.tcl]

# Draw a wire of the left half and its mirror image
proc wires {x1 y1 x2 y2 left right} {
    wire $x1 $y1 $x2 $y2 $left
    wire [expr {1000 - $x1}] $y1 [expr {1000 - $x2}] $y2 $right
}

# Place a MOSFET by the x of its drain and source
# side is the side of its gate (left or right). A device turned over puts
# its drain on top for a PMOS and its source on top for an NMOS. The size
# reason stands gap beyond the drain and source, right-aligned on the left
# half.
proc mos {name model line y side turned L W nf reason {gap 70}} {
    set flip [expr {$side eq "right"}]
    set rotation 0
    if {$turned} {
        set rotation 2
        set flip [expr {!$flip}]
    }
    set x [expr {$side eq "right" ? $line + 20 : $line - 20}]
    emit "C {sky130_fd_pr/$model.sym} $x $y $rotation $flip {name=$name L=$L W=$W nf=$nf mult=1 $::area sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
    if {$reason eq ""} {
        return
    }
    if {$line < 500} {
        text [expr {$line - $gap}] [expr {$y - 45}] $reason 0.2 1
    } else {
        text [expr {$line + $gap}] [expr {$y - 45}] $reason 0.2 0
    }
}

puts "type out mosdub_core.sch"

# Write the header, title and ports
emit "v {xschem version=3.4.5 file_version=1.2}"
foreach key {G K V S E} {
    emit "$key {}"
}
text 0 -400 "Doubler core slice" 0.3
text 0 -360 "One of five slices. Each slice carries about 30 uA, so a 16 pF flying capacitor a side moves 3 pC a packet." 0.3
text 0 -320 "Typed out by xschem/mosdub_core.tcl. Edit the script, not this file."
set index 0
foreach {kind net} {iopin VIN iopin VOUT iopin FLY1 iopin FLY2 iopin GND} {
    emit "C {devices/$kind.sym} -100 [expr {-260 + 30 * $index}] 0 0 {name=p[expr {$index + 1}] lab=$net}"
    incr index
}

set pitch 0.15
set reason_n1 "4.8 um in two fingers recharges its node from VOUT - VIN back to VIN within a 15 ns plate edge. A total width of 5 um or more falls in bins whose u0 or Pclm is negative at some corner when ngspice bins by the total width (no hsa mode)."
set reason_p1 "Low-threshold device, because the standard 10 um switch gave only 157 uA from the pump at ss, 0 C and 1.1 V. 8 um by 0.35 um gives 229 uA there. 10 um adds only 8 uA for 25% more top-plate capacitance. The drain sits on the flying node for the smaller junction."
set reason_well "Minimum size, carries only n-well charge"

# Draw the cross-coupled pairs
# Each side stacks its PMOS switch over its NMOS between the VOUT and VIN
# rails, with its flying node between them and its gates facing the middle.
text 0 0 "NMOS pair in a deep n-well. Its p-well and n-well both tie to VIN, so the source never sees body effect at 1.1 V." 0.3
wire 200 100 800 100 VOUT
label 200 100 VOUT
wire 200 500 800 500 VIN
label 200 500 VIN
mos Mn1 nfet_01v8 300 400 right 0 0.15 4.8 2 $reason_n1
mos Mn2 nfet_01v8 700 400 left 0 0.15 4.8 2 "4.8 um, matched to Mn1"
mos Mp1 pfet_01v8_lvt 300 200 right 0 0.35 8 2 $reason_p1
mos Mp2 pfet_01v8_lvt 700 200 left 0 0.35 8 2 "8 um by 0.35 um, matched to Mp1"
# Join the stacks to the rails and to their flying nodes
wires 300 100 300 170 VOUT VOUT
wires 300 230 300 370 FLY1 FLY2
wires 300 430 300 500 VIN VIN
# Tie the NMOS bodies to the VIN rail and name the n-wells
wires 300 400 260 400 VIN VIN
wires 260 400 260 500 VIN VIN
wires 300 200 270 200 NW1 NW2
label 270 200 NW1
label 730 200 NW2 1
# Join each side's gates
wires 340 200 360 200 FLY2 FLY1
wires 340 400 360 400 FLY2 FLY1
wires 360 200 360 400 FLY2 FLY1
# Cross each flying node to the gates of the other side
wires 300 280 400 280 FLY1 FLY2
wires 400 280 600 320 FLY1 FLY2
wires 600 320 640 320 FLY1 FLY2
# Name the flying nodes
wires 300 340 240 340 FLY1 FLY2
label 240 340 FLY1
label 760 340 FLY2 1

# Draw the n-well switches
# Each well switch pair stands in series from VOUT to its flying node, with
# the n-well between them. The lower device is turned over, and each gate
# crosses to the far end of the pair.
text 0 700 "Switch n-wells follow the higher of flying node and VOUT, so no drain or source junction forward-biases." 0.3
wire 160 800 840 800 VOUT
label 160 800 VOUT
mos Mw1a pfet_01v8 300 1100 left 1 0.15 1 1 $reason_well 120
mos Mw1b pfet_01v8 300 900 left 0 0.15 1 1 $reason_well 120
mos Mw2a pfet_01v8 700 1100 right 1 0.15 1 1 $reason_well 120
mos Mw2b pfet_01v8 700 900 right 0 0.15 1 1 $reason_well 120
# Join the pair to VOUT and to its n-well
wires 300 800 300 870 VOUT VOUT
wires 300 930 300 1070 NW1 NW2
# Tie both bodies to the n-well and name it
wires 300 900 340 900 NW1 NW2
wires 300 1100 340 1100 NW1 NW2
wires 340 900 340 1100 NW1 NW2
wires 300 1000 340 1000 NW1 NW2
wires 340 1000 380 1000 NW1 NW2
label 380 1000 NW1 1
label 620 1000 NW2
# Join the lower source to the flying node and name it
wires 300 1130 300 1200 FLY1 FLY2
wires 300 1200 200 1200 FLY1 FLY2
label 200 1200 FLY1
label 800 1200 FLY2 1
# Cross the upper gate down to the flying node
wires 260 900 240 900 FLY1 FLY2
wires 240 900 240 1200 FLY1 FLY2
# Cross the lower gate up to VOUT
wires 260 1100 220 1100 VOUT VOUT
wires 220 1100 220 800 VOUT VOUT

text 0 1350 "No wire loads are drawn here. Simulations take them from the extracted layout of mosdub_pump." 0.3

# Write the schematic
write_schematic mosdub_core
