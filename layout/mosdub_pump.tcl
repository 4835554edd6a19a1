# mosdub pump layout

set root [file dirname [file dirname [file normalize [info script]]]]
set core_netlist [file join $root build netlist mosdub_core.spice]
set bank_netlist [file join $root build netlist mosdub_capbank.spice]
set gds [file join $root build layout mosdub_pump.gds]

# The device sizes, models and unit counts below come from the netlisted
# schematics and nowhere else, so a size changed in xschem/ is drawn.
# Spacing, routing, wells and the placement of the five slices of
# spice/mosdub_pump.spice, which no schematic sets, stay in this script.

# Stop with a message
proc fail {text} {
    puts "draw mosdub_pump: $text"
    exit 1
}

# Read the kit devices of a netlist
# Gives a dict from instance name (without its X) to its nodes, model and
# parameters, with the parameter names in lower case.
proc read_devices {path} {
    if {![file readable $path]} {
        fail "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set devices [dict create]
    foreach line [split $text \n] {
        if {![regexp {^[Xx](\S+)\s+(.*)$} $line -> name rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        set first [lsearch -glob $words *=*]
        if {$first < 1} {
            fail "$name in $path has no model or no parameters"
        }
        set params [dict create]
        foreach word [lrange $words $first end] {
            if {![regexp {^([^=]+)=(.*)$} $word -> key value]} {
                fail "$name in $path has '$word' among its parameters"
            }
            dict set params [string tolower $key] $value
        }
        dict set devices $name [dict create \
            nodes [lrange $words 0 [expr {$first - 2}]] \
            model [lindex $words [expr {$first - 1}]] \
            params $params]
    }
    return $devices
}

# Read one size of a device
# Only a plain positive number in um is taken; an expression or a unit
# suffix fails here rather than being read wrongly.
proc size_of {devices path name key} {
    if {![dict exists $devices $name]} {
        fail "$name is not in $path"
    }
    set params [dict get $devices $name params]
    if {![dict exists $params $key]} {
        fail "$name in $path has no $key"
    }
    set value [dict get $params $key]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        fail "$name in $path has $key=$value, not a positive number"
    }
    return $value
}

# Check that a device is drawn once
proc check_single {devices path name} {
    set params [dict get $devices $name params]
    foreach key {m mult mf} {
        if {[dict exists $params $key] && [dict get $params $key] ne "1"} {
            fail "$name in $path has $key=[dict get $params $key], but the layout draws one device an instance"
        }
    }
}

# Check that a netlist holds exactly the devices the floorplan draws
proc check_names {devices path names} {
    set found [lsort [dict keys $devices]]
    if {$found ne [lsort $names]} {
        fail "$path holds '$found', but the floorplan draws '[lsort $names]'"
    }
}

# Contact offsets of the kit generators in um
# Each gives the source-to-drain contact pitch less L, the gate pad's offset
# from a finger's centre less L / 2, and the reach of the gate pad and of the
# guard ring beyond half the finger. The routing is drawn for these models.
set generator_offsets {
    sky130_fd_pr__nfet_01v8 {0.33 0.165 0.275 0.785}
    sky130_fd_pr__pfet_01v8 {0.29 0.145 0.32 0.83}
    sky130_fd_pr__pfet_01v8_lvt {0.29 0.145 0.32 0.83}
}

# Read one kind of core transistor
# Every instance of the kind must match the first, since the layout draws
# them alike from one size. Sets ${kind}_w, _l, _nf and _model.
proc read_transistors {kind names models fingers} {
    global core core_netlist
    upvar #0 ${kind}_w w ${kind}_l l ${kind}_nf nf ${kind}_model model
    set first [lindex $names 0]
    set model [dict get $core $first model]
    if {[lsearch -exact $models $model] < 0} {
        fail "$first in $core_netlist is $model, but the $kind routing is drawn for [join $models { or }]"
    }
    set w [size_of $core $core_netlist $first w]
    set l [size_of $core $core_netlist $first l]
    set nf [size_of $core $core_netlist $first nf]
    if {![string is integer -strict $nf] || $nf != $fingers} {
        fail "$first in $core_netlist has nf=$nf, but the $kind routing joins $fingers"
    }
    foreach name $names {
        check_single $core $core_netlist $name
        set other_model [dict get $core $name model]
        set other_w [size_of $core $core_netlist $name w]
        set other_l [size_of $core $core_netlist $name l]
        set other_nf [size_of $core $core_netlist $name nf]
        if {$other_model ne $model || $other_w != $w || $other_l != $l || $other_nf != $nf} {
            fail "$name in $core_netlist is $other_model W=$other_w L=$other_l nf=$other_nf but $first is $model W=$w L=$l nf=$nf, and the layout draws them alike"
        }
    }
    puts "$kind: [join $names {, }] $model W=$w L=$l nf=$nf"
}

# Take the core sizes from the core netlist
puts "read $core_netlist"
set core [read_devices $core_netlist]
check_names $core $core_netlist {Mn1 Mn2 Mp1 Mp2 Mw1a Mw1b Mw2a Mw2b}
read_transistors nmos {Mn1 Mn2} {sky130_fd_pr__nfet_01v8} 2
read_transistors switch {Mp1 Mp2} {sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8} 2
read_transistors well {Mw1a Mw1b Mw2a Mw2b} {sky130_fd_pr__pfet_01v8 sky130_fd_pr__pfet_01v8_lvt} 1

# Take the capacitor unit from the bank netlist
# The floorplan draws one unit a side for segment A and four for segment B,
# every unit at one size, so the netlist must hold the same.
puts "read $bank_netlist"
set bank [read_devices $bank_netlist]
check_names $bank $bank_netlist {CA1 CA2 CB1a CB1b CB1c CB1d CB2a CB2b CB2c CB2d}
set cap_model sky130_fd_pr__cap_mim_m3_1
set cap_w [size_of $bank $bank_netlist CA1 w]
set cap_l [size_of $bank $bank_netlist CA1 l]
array set unit_count {A1 0 A2 0 B1 0 B2 0}
dict for {name device} $bank {
    check_single $bank $bank_netlist $name
    if {[dict get $device model] ne $cap_model} {
        fail "$name in $bank_netlist is [dict get $device model], but the bank is drawn of $cap_model"
    }
    set unit_w [size_of $bank $bank_netlist $name w]
    set unit_l [size_of $bank $bank_netlist $name l]
    if {$unit_w != $cap_w || $unit_l != $cap_l} {
        fail "$name in $bank_netlist is W=$unit_w L=$unit_l but CA1 is W=$cap_w L=$cap_l, and the floorplan draws one unit size"
    }
    if {![regexp {^FLY(A1|A2|B1|B2) PLATE(A1|A2|B1|B2)$} [dict get $device nodes] -> top bottom] || $top ne $bottom} {
        fail "$name in $bank_netlist joins '[dict get $device nodes]', not a flying node and its own plate"
    }
    incr unit_count($top)
}
foreach {node count} {A1 1 A2 1 B1 4 B2 4} {
    if {$unit_count($node) != $count} {
        fail "$bank_netlist has $unit_count($node) units on FLY$node, but the floorplan draws $count"
    }
}
# The generator is called with wmax and lmax of 100 um below.
if {$cap_w > 100 || $cap_l > 100} {
    fail "the capacitor unit W=$cap_w L=$cap_l is larger than the 100 um that the floorplan allows"
}
puts "capacitor unit: $cap_model W=$cap_w L=$cap_l, 10 units"

# Floorplan in um
set band_pitch 12.5
set band_top -10.0
set track_offset 1.6
set cap_gap 3.0
set fly_line_width 3.0
set plate_bus_width 3.0

# Paint helpers
# Coordinates are in um. Each half of a slice is drawn once, and its twin
# is the same shape turned 180 degrees about the slice centre.
proc on_grid {value} {return [expr {round($value * 200.0) / 200.0}]}
proc rect {layer x1 y1 x2 y2} {
    set xa [on_grid [expr {min($x1, $x2)}]]
    set xb [on_grid [expr {max($x1, $x2)}]]
    set ya [on_grid [expr {min($y1, $y2)}]]
    set yb [on_grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw a shape of one slice half and its turned twin
# u is the distance outward from the centre line, v the height above the slice centre.
proc half {layer u1 v1 u2 v2} {
    global centre
    rect $layer [expr {-$u1}] [expr {$centre + $v1}] [expr {-$u2}] [expr {$centre + $v2}]
    rect $layer $u1 [expr {$centre - $v1}] $u2 [expr {$centre - $v2}]
}
proc half_square {layer u v size} {
    set h [expr {$size / 2.0}]
    half $layer [expr {$u - $h}] [expr {$v - $h}] [expr {$u + $h}] [expr {$v + $h}]
}

# Stack contacts from metal1 or metal2 up to metal3
proc half_via1 {u v} {
    half_square metal1 $u $v 0.32
    half_square metal2 $u $v 0.32
    half_square via1 $u $v 0.26
}
proc half_via2 {u v} {
    half_square metal2 $u $v 0.5
    half_square metal3 $u $v 0.5
    half_square via2 $u $v 0.3
}

# Place a kit device centred at x y, turned 180 degrees if asked
set serial 0
proc device {generator x y turned args} {
    global serial
    incr serial
    set name "device$serial"
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$turned} {
        sideways
        upsidedown
    }
    set bbox [box values]
    set scale [expr {1.0 / 200.0}]
    set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $scale}]
    set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $scale}]
    set llx [on_grid [expr {$x - $width / 2.0}]]
    set lly [on_grid [expr {$y - $height / 2.0}]]
    move to ${llx}um ${lly}um
    select clear
    return $name
}
proc half_device {generator u v args} {
    global centre
    device $generator [expr {-$u}] [expr {$centre + $v}] 0 {*}$args
    device $generator $u [expr {$centre - $v}] 1 {*}$args
}

# Report DRC so far
proc drc_report {step} {
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    puts "drc after $step: $count"
    if {$count > 0 && [info exists ::env(LAYOUT_DRC_DETAIL)]} {
        foreach {why boxes} [drc listall why] {
            set shown {}
            foreach b [lrange $boxes 0 3] {
                set um {}
                foreach c $b {lappend um [format %.3f [expr {$c / 200.0}]]}
                lappend shown $um
            }
            puts "  [llength $boxes] $why $shown"
        }
    }
}

drc off
drc style drc(full)
snap internal
load mosdub_pump -force
box 0um 0um 0um 0um

# Derived device geometry
# These offsets follow the kit generator: contact strips, gate pads and guard rings.
lassign [dict get $generator_offsets $nmos_model] contact pad_x pad_y ring_y
set nmos_finger [expr {$nmos_w / $nmos_nf}]
set nmos_strip [expr {$contact + $nmos_l}]
set nmos_pad_x [expr {$pad_x + $nmos_l / 2.0}]
set nmos_pad_y [expr {$nmos_finger / 2.0 + $pad_y}]
set nmos_ring_x [expr {$nmos_strip + 0.57}]
set nmos_ring_y [expr {$nmos_finger / 2.0 + $ring_y}]
lassign [dict get $generator_offsets $switch_model] contact pad_x pad_y ring_y
set switch_finger [expr {$switch_w / $switch_nf}]
set switch_strip [expr {$contact + $switch_l}]
set switch_pad_x [expr {$pad_x + $switch_l / 2.0}]
set switch_pad_y [expr {$switch_finger / 2.0 + $pad_y}]
set switch_ring_x [expr {$switch_strip + 0.57}]
set switch_ring_y [expr {$switch_finger / 2.0 + $ring_y}]
# A single finger's contacts sit half a contact pitch from its centre,
# which is the gate pad offset.
lassign [dict get $generator_offsets $well_model] contact pad_x pad_y ring_y
set well_strip [expr {$pad_x + $well_l / 2.0}]
set well_pad_y [expr {$well_w / 2.0 + $pad_y}]
set well_ring_x [expr {$well_strip + 0.57}]
set well_ring_y [expr {$well_w / 2.0 + $ring_y}]

# Columns of one slice half, outward from the centre line
set nmos_u [expr {$nmos_ring_x + 0.3}]
set nmos_outer [expr {$nmos_u + $nmos_ring_x}]
set gate_u [expr {$nmos_outer + 0.6}]
set dnw_ring_inner [expr {$nmos_outer + 0.085 + 1.4}]
set dnw_edge [expr {$dnw_ring_inner + 1.2}]
set dnw_ring_outer [expr {$dnw_edge + 0.5}]
set ground_u [expr {$dnw_ring_outer + 1.7}]
set switch_well [expr {$dnw_edge + 4.7}]
set switch_u [expr {$switch_well + 0.265 + $switch_ring_x}]
set switch_gate_u [expr {$switch_u - $switch_ring_x - 0.5}]
set well_u [expr {$switch_u + $switch_ring_x + 0.6 + $well_ring_x}]
set well_v [expr {$well_ring_y + 0.27}]
set well_gate_u [expr {$well_u + $well_ring_x + 0.7}]
set well_edge [expr {$well_u + $well_ring_x + 0.265}]
set well_half [expr {max($switch_ring_y, $well_v + $well_ring_y) + 0.265}]

# Cap columns and flying-node lines
# The A lines sit nearest the core. Each B node has one line over each column.
set cap_pitch_x [expr {$cap_w + 1.86 + $cap_gap}]
set cap_pitch_y [expr {$cap_l + 0.4 + $cap_gap}]
set column_x [expr {$cap_pitch_x / 2.0}]
set line_a [expr {$well_gate_u + 3.5}]
set line_near [expr {$line_a + 5.0}]
set line_far [expr {$line_near + 5.0}]

# Slice order from the top, segment A in the middle
set slices {1 2 0 3 4}
set band_centres {}
for {set i 0} {$i < 5} {incr i} {lappend band_centres [expr {$band_top - $i * $band_pitch}]}
set core_top [expr {[lindex $band_centres 0] + $well_half}]
set core_bottom [expr {[lindex $band_centres end] - $well_half}]

# Core slices
foreach slice $slices centre $band_centres {
    puts "draw slice $slice at y $centre"
    set own $track_offset
    set other [expr {-$track_offset}]

    # Place the NMOS, PMOS switch and n-well switches
    # The kit generator takes the width of one finger.
    half_device $nmos_model $nmos_u 0 w $nmos_finger l $nmos_l nf $nmos_nf guard 1 viagl 100 viagr 100
    half_device $switch_model $switch_u 0 w $switch_finger l $switch_l nf $switch_nf guard 1 viagl 100 viagr 100
    half_device $well_model $well_u $well_v w $well_w l $well_l nf $well_nf guard 1 viagl 100 viagr 100
    half_device $well_model $well_u [expr {-$well_v}] w $well_w l $well_l nf $well_nf guard 1 viagl 100 viagr 100

    # Join the switch n-well
    half nwell [expr {$switch_well}] [expr {-$well_half}] $well_edge $well_half

    # Tie the NMOS sources to their p-well ring
    half metal1 0.2 -0.2 [expr {$nmos_u - $nmos_strip + 0.115}] 0.2
    half metal1 [expr {$nmos_u + $nmos_strip - 0.115}] -0.2 [expr {$nmos_outer - 0.1}] 0.2

    # Tie the ring to the deep n-well tap
    half metal1 [expr {$nmos_outer - 0.1}] -0.2 [expr {$dnw_ring_inner + 0.85}] 0.2

    # Drain of the NMOS to its own track
    # The finger is shorter than the track offset, so a metal3 jog joins them.
    set drain_v [expr {min($own, $nmos_finger / 2.0 - 0.3)}]
    half_via1 $nmos_u $drain_v
    half_via2 $nmos_u $drain_v
    half metal3 [expr {$nmos_u - 0.25}] $drain_v [expr {$nmos_u + 0.25}] $own

    # NMOS gate loop around the outer side to the other track
    # The kit draws the two gate contacts at opposite ends.
    set top_pad_u [expr {$nmos_u - $nmos_pad_x}]
    set bottom_pad_u [expr {$nmos_u + $nmos_pad_x}]
    half_via1 $top_pad_u [expr {$nmos_pad_y + 0.05}]
    half_via1 $bottom_pad_u [expr {-$nmos_pad_y - 0.05}]
    half metal1 [expr {$top_pad_u - 0.145}] [expr {$nmos_pad_y - 0.115}] [expr {$top_pad_u + 0.145}] [expr {$nmos_pad_y + 0.32}]
    half metal1 [expr {$bottom_pad_u - 0.145}] [expr {-$nmos_pad_y + 0.115}] [expr {$bottom_pad_u + 0.145}] [expr {-$nmos_pad_y - 0.32}]
    half metal2 [expr {$top_pad_u - 0.16}] [expr {$nmos_pad_y - 0.16}] [expr {$gate_u + 0.15}] [expr {$nmos_pad_y + 0.16}]
    half metal2 [expr {$bottom_pad_u - 0.16}] [expr {-$nmos_pad_y - 0.16}] [expr {$gate_u + 0.15}] [expr {-$nmos_pad_y + 0.16}]
    half metal2 [expr {$gate_u - 0.15}] [expr {-$nmos_pad_y - 0.16}] [expr {$gate_u + 0.15}] [expr {$nmos_pad_y + 0.16}]
    half_via2 $gate_u $other

    # Drain of the switch to its own track
    set drain_v [expr {min($own, $switch_finger / 2.0 - 0.3)}]
    half_via1 $switch_u $drain_v
    half_via2 $switch_u $drain_v
    half metal3 [expr {$switch_u - 0.25}] $drain_v [expr {$switch_u + 0.25}] $own

    # Switch gate from its bottom contacts to the other track
    foreach pad [list [expr {$switch_u - $switch_pad_x}] [expr {$switch_u + $switch_pad_x}]] {
        half_via1 $pad [expr {-$switch_pad_y - 0.05}]
        half metal1 [expr {$pad - 0.155}] [expr {$switch_pad_y - 0.115}] [expr {$pad + 0.155}] [expr {$switch_pad_y + 0.32}]
        half metal1 [expr {$pad - 0.155}] [expr {-$switch_pad_y + 0.115}] [expr {$pad + 0.155}] [expr {-$switch_pad_y - 0.32}]
    }
    half metal2 [expr {$switch_gate_u - 0.15}] [expr {-$switch_pad_y - 0.16}] [expr {$switch_u + $switch_pad_x + 0.16}] [expr {-$switch_pad_y + 0.16}]
    half metal2 [expr {$switch_gate_u - 0.15}] [expr {-$switch_pad_y - 0.16}] [expr {$switch_gate_u + 0.15}] $other
    half_via2 $switch_gate_u $other

    # Output line over the switch sources and the n-well switches
    half metal2 [expr {$ground_u}] -0.15 [expr {$well_u + 0.15}] 0.15
    half_via1 [expr {$switch_u - $switch_strip}] 0
    half_via1 [expr {$switch_u + $switch_strip}] 0
    half metal2 [expr {$well_u - 0.15}] 0 [expr {$well_u + 0.15}] [expr {$well_v - $well_pad_y}]
    half_via1 $well_u [expr {$well_v - $well_pad_y - 0.05}]
    half metal1 [expr {$well_u - 0.145}] [expr {$well_v - $well_pad_y + 0.115}] [expr {$well_u + 0.145}] [expr {$well_v - $well_pad_y - 0.32}]
    half metal2 [expr {$well_u - $well_strip - 0.15}] [expr {-$well_v}] [expr {$well_u - $well_strip + 0.15}] 0
    half_via1 [expr {$well_u - $well_strip}] [expr {-$well_v}]
    half_via2 $ground_u 0
    half_square metal3 $ground_u 0 0.8
    half_square via3 $ground_u 0 0.5
    half_square metal4 $ground_u 0 0.8

    # Upper n-well switch source to its own track
    half_via1 [expr {$well_u - $well_strip}] $own
    half_via2 [expr {$well_u - $well_strip}] $own

    # Lower n-well switch gate around the outside to its own track
    half_via1 $well_u [expr {-$well_v - $well_pad_y - 0.05}]
    half metal1 [expr {$well_u - 0.145}] [expr {-$well_v - $well_pad_y + 0.115}] [expr {$well_u + 0.145}] [expr {-$well_v - $well_pad_y - 0.32}]
    half metal2 [expr {$well_u - 0.16}] [expr {-$well_v - $well_pad_y - 0.16}] [expr {$well_gate_u + 0.15}] [expr {-$well_v - $well_pad_y + 0.16}]
    half metal2 [expr {$well_gate_u - 0.15}] [expr {-$well_v - $well_pad_y - 0.16}] [expr {$well_gate_u + 0.15}] $own
    half_via2 $well_gate_u $own

    # Widen the unused gate contacts of the n-well switches to the metal1 minimum area
    foreach v [list $well_v [expr {-$well_v}]] {
        half metal1 [expr {$well_u - 0.145}] [expr {$v + $well_pad_y - 0.115}] [expr {$well_u + 0.145}] [expr {$v + $well_pad_y + 0.32}]
    }

    # Tie the n-well switch drains to their well ring
    foreach v [list $well_v [expr {-$well_v}]] {
        half metal1 [expr {$switch_u + $switch_ring_x}] [expr {$v - 0.15}] [expr {$well_u - $well_ring_x}] [expr {$v + 0.15}]
        half metal1 [expr {$well_u + $well_strip - 0.115}] [expr {$v - 0.15}] [expr {$well_u + $well_ring_x}] [expr {$v + 0.15}]
    }

    # Flying-node tracks and the lines they meet
    # Segment A meets one line a side, segment B two.
    if {$slice == 0} {
        set reach [expr {$line_a + 1.0}]
        set far_reach [expr {$switch_gate_u + 0.5}]
        set lines [list $line_a]
        set twin_lines {}
    } else {
        set reach [expr {$line_near + 1.0}]
        set far_reach [expr {$line_far + 1.0}]
        set lines [list $line_near]
        set twin_lines [list $line_far]
    }
    half metal3 $reach [expr {$own - 0.25}] [expr {-$far_reach}] [expr {$own + 0.25}]
    foreach u $lines {
        half_square metal3 $u $own 1.9
        half_square via3 $u $own 1.2
        half_square metal4 $u $own 1.9
        half_square via4 $u $own 1.6
    }
    foreach u $twin_lines {
        half_square metal3 [expr {-$u}] $own 1.9
        half_square via3 [expr {-$u}] $own 1.2
        half_square metal4 [expr {-$u}] $own 1.9
        half_square via4 [expr {-$u}] $own 1.6
    }
}
# The core via4 contacts wait for their lines, so this count is not zero yet.
drc_report "core devices"

# Deep n-well under every NMOS with its ring tied to VIN
set dnw_top [expr {[lindex $band_centres 0] + $nmos_ring_y + 0.085 + 1.4 + 1.2}]
set dnw_bottom [expr {[lindex $band_centres end] - $nmos_ring_y - 0.085 - 1.4 - 1.2}]
rect dnwell [expr {-$dnw_edge}] $dnw_bottom $dnw_edge $dnw_top
rect nwell [expr {-$dnw_ring_outer}] [expr {$dnw_bottom - 0.5}] [expr {-$dnw_ring_inner}] [expr {$dnw_top + 0.5}]
rect nwell $dnw_ring_inner [expr {$dnw_bottom - 0.5}] $dnw_ring_outer [expr {$dnw_top + 0.5}]
rect nwell [expr {-$dnw_ring_outer}] [expr {$dnw_top - 1.2}] $dnw_ring_outer [expr {$dnw_top + 0.5}]
rect nwell [expr {-$dnw_ring_outer}] [expr {$dnw_bottom - 0.5}] $dnw_ring_outer [expr {$dnw_bottom + 1.2}]
foreach side {-1 1} {
    set a [expr {$side * ($dnw_ring_inner + 0.4)}]
    set b [expr {$side * ($dnw_ring_inner + 1.3)}]
    rect nsubdiff $a [expr {$dnw_bottom + 0.5}] $b [expr {$dnw_top - 0.5}]
    set a [expr {$side * ($dnw_ring_inner + 0.6)}]
    set b [expr {$side * ($dnw_ring_inner + 1.1)}]
    rect locali $a [expr {$dnw_bottom + 0.6}] $b [expr {$dnw_top - 0.6}]
    rect metal1 $a [expr {$dnw_bottom + 0.6}] $b [expr {$dnw_top - 0.6}]
    rect nsubdiffcont $a [expr {$dnw_bottom + 0.7}] $b [expr {$dnw_top - 0.7}]
    rect viali [expr {$a + 0.06 * $side}] [expr {$dnw_bottom + 0.7}] [expr {$b - 0.06 * $side}] [expr {$dnw_top - 0.7}]
}

# VIN straps joining the p-well rings of every slice
set strap_top [lindex $band_centres 0]
set strap_bottom [lindex $band_centres end]
rect metal1 -0.415 $strap_bottom 0.415 $strap_top
foreach side {-1 1} {
    set a [expr {$side * ($nmos_outer - 0.115)}]
    set b [expr {$side * ($nmos_outer + 0.115)}]
    rect metal1 $a $strap_bottom $b $strap_top
}

# Substrate taps to GND beside the deep n-well
set ground_top [expr {$core_top}]
set ground_bottom [expr {$dnw_bottom - 4.0}]
foreach side {-1 1} {
    set a [expr {$side * ($ground_u - 0.5)}]
    set b [expr {$side * ($ground_u + 0.5)}]
    rect psubdiff $a $ground_bottom $b $ground_top
    set a [expr {$side * ($ground_u - 0.3)}]
    set b [expr {$side * ($ground_u + 0.3)}]
    rect locali $a [expr {$ground_bottom + 0.1}] $b [expr {$ground_top - 0.1}]
    rect metal1 $a [expr {$ground_bottom + 0.1}] $b [expr {$ground_top - 0.1}]
    rect psubdiffcont $a [expr {$ground_bottom + 0.2}] $b [expr {$ground_top - 0.2}]
    rect viali [expr {$a + 0.06 * $side}] [expr {$ground_bottom + 0.2}] [expr {$b - 0.06 * $side}] [expr {$ground_top - 0.2}]
}
rect psubdiff [expr {-$ground_u - 0.5}] $ground_bottom [expr {$ground_u + 0.5}] [expr {$ground_bottom + 1.0}]
rect locali [expr {-$ground_u - 0.3}] [expr {$ground_bottom + 0.1}] [expr {$ground_u + 0.3}] [expr {$ground_bottom + 0.9}]
rect metal1 [expr {-$ground_u - 0.3}] [expr {$ground_bottom + 0.1}] [expr {$ground_u + 0.3}] [expr {$ground_bottom + 0.9}]
rect psubdiffcont [expr {-$ground_u + 0.3}] [expr {$ground_bottom + 0.2}] [expr {$ground_u - 0.3}] [expr {$ground_bottom + 0.8}]
rect viali [expr {-$ground_u + 0.7}] [expr {$ground_bottom + 0.26}] [expr {$ground_u - 0.7}] [expr {$ground_bottom + 0.74}]

# VOUT buses down both sides and the bar that joins them
set output_bottom [expr {$ground_bottom - 2.0}]
foreach side {-1 1} {
    set a [expr {$side * ($ground_u - 0.6)}]
    set b [expr {$side * ($ground_u + 0.6)}]
    rect metal4 $a $output_bottom $b [expr {[lindex $band_centres 0] + 0.4}]
}
rect metal4 [expr {-$ground_u - 0.6}] $output_bottom [expr {$ground_u + 0.6}] [expr {$output_bottom + 1.2}]
drc_report "core wells and supplies"

# Flying capacitors, two columns of five
# Rows from the top. Segment B is common-centroid and segment A sits in the middle row.
set rows {{B1 B2} {B2 B1} {A1 A2} {B2 B1} {B1 B2}}
set cap_bottom 0.0
set row_centres {}
for {set r 0} {$r < 5} {incr r} {
    lappend row_centres [expr {$cap_bottom + (4 - $r) * $cap_pitch_y + ($cap_l + 0.4) / 2.0}]
}
set cap_top [expr {[lindex $row_centres 0] + ($cap_l + 0.4) / 2.0}]

# Plate buses outside the columns
# The left column carries A1, B1 and B2 from the inside out, the right column their mirror.
set plate_first [expr {$column_x + ($cap_w + 1.86) / 2.0 + 3.5}]
set plate_step [expr {$plate_bus_width + 2.0}]
array set plate_x {}
set plate_x(A1) [expr {-$plate_first}]
set plate_x(B1) [expr {-$plate_first - $plate_step}]
set plate_x(B2) [expr {-$plate_first - 2 * $plate_step}]
set plate_x(A2) [expr {$plate_first}]
set plate_x(B2,right) [expr {$plate_first + $plate_step}]
set plate_x(B1,right) [expr {$plate_first + 2 * $plate_step}]

# Flying-node lines over the columns
array set line_x {}
set line_x(A1) [expr {-$line_a}]
set line_x(B1) [expr {-$line_near}]
set line_x(B2) [expr {-$line_far}]
set line_x(A2) $line_a
set line_x(B2,right) $line_near
set line_x(B1,right) $line_far

set cap_serial 0
foreach row $rows centre $row_centres {
    foreach net $row side {-1 1} {
        incr cap_serial
        set x [expr {$side * $column_x}]
        puts "draw capacitor $net at x $x y $centre"
        box 0um 0um 0um 0um
        set name "capacitor$cap_serial"
        magic::gencell sky130::$cap_model $name w $cap_w l $cap_l wmax 100 lmax 100
        select cell $name
        if {$side < 0} {sideways}
        set bbox [box values]
        set width [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}]
        set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]
        move to [on_grid [expr {$x - $width / 2.0}]]um [on_grid [expr {$centre - $height / 2.0}]]um
        select clear

        # Top plate to its flying-node line
        set key $net
        if {$side > 0 && [string index $net 0] eq "B"} {set key "$net,right"}
        # Stacked contacts cannot sit on the capacitor contact, so the
        # top plate reaches its line in the gap above the capacitor.
        set plate_edge [expr {$centre + $cap_l / 2.0}]
        rect metal4 [expr {$line_x($key) - 1.0}] [expr {$plate_edge - 1.0}] [expr {$line_x($key) + 1.0}] [expr {$plate_edge + 2.3}]
        square via4 $line_x($key) [expr {$plate_edge + 1.3}] 1.6

        # Bottom plate out to its bus
        set strip [expr {$x + $side * ($width / 2.0 - 0.25)}]
        rect metal4 $strip [expr {$centre - 1.5}] [expr {$plate_x($key) + $side * $plate_bus_width / 2.0}] [expr {$centre + 1.5}]
        square via4 $plate_x($key) $centre 1.6
    }
}

# Flying-node lines from the capacitors down to the core
set line_bottom_b [expr {[lindex $band_centres end] - 3.0}]
set line_bottom_a [expr {[lindex $band_centres 2] - 3.0}]
set line_top_b [expr {[lindex $row_centres 0] + $cap_l / 2.0 + 2.5}]
set line_top_a [expr {[lindex $row_centres 2] + $cap_l / 2.0 + 2.5}]
set half_line [expr {$fly_line_width / 2.0}]
foreach key {A1 A2} {
    rect metal5 [expr {$line_x($key) - $half_line}] $line_bottom_a [expr {$line_x($key) + $half_line}] $line_top_a
}
foreach key {B1 B2 B1,right B2,right} {
    rect metal5 [expr {$line_x($key) - $half_line}] $line_bottom_b [expr {$line_x($key) + $half_line}] $line_top_b
}

# Plate buses, joined across the top for segment B
set half_bus [expr {$plate_bus_width / 2.0}]
set bus_bottom $output_bottom
set bar_b1 [expr {$cap_top + 5.0}]
set bar_b2 [expr {$cap_top + 9.0}]
foreach key {A1 A2} {
    rect metal5 [expr {$plate_x($key) - $half_bus}] $bus_bottom [expr {$plate_x($key) + $half_bus}] [expr {[lindex $row_centres 2] + 2.0}]
}
foreach key {B1 B1,right} {
    rect metal5 [expr {$plate_x($key) - $half_bus}] $bus_bottom [expr {$plate_x($key) + $half_bus}] [expr {$bar_b1 + 1.0}]
}
foreach key {B2 B2,right} {
    rect metal5 [expr {$plate_x($key) - $half_bus}] $bus_bottom [expr {$plate_x($key) + $half_bus}] [expr {$bar_b2 + 1.0}]
}
rect metal4 [expr {$plate_x(B1) - $half_bus}] [expr {$bar_b1 - 1.0}] [expr {$plate_x(B1,right) + $half_bus}] [expr {$bar_b1 + 1.0}]
rect metal4 [expr {$plate_x(B2) - $half_bus}] [expr {$bar_b2 - 1.0}] [expr {$plate_x(B2,right) + $half_bus}] [expr {$bar_b2 + 1.0}]
foreach {key bar} [list B1 $bar_b1 B1,right $bar_b1 B2 $bar_b2 B2,right $bar_b2] {
    square via4 $plate_x($key) $bar 1.6
}
drc_report "capacitors"

# Port labels on metal
proc pin {name layer x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
    port make
}
pin VIN metal1 0 [lindex $band_centres end]
pin VOUT metal4 0 [expr {$output_bottom + 0.6}]
pin GND metal1 0 [expr {$ground_bottom + 0.5}]
pin PLATEA1 metal5 $plate_x(A1) [expr {$bus_bottom + 1.0}]
pin PLATEA2 metal5 $plate_x(A2) [expr {$bus_bottom + 1.0}]
pin PLATEB1 metal5 $plate_x(B1) [expr {$bus_bottom + 1.0}]
pin PLATEB2 metal5 $plate_x(B2) [expr {$bus_bottom + 1.0}]

# Check and write
drc on
drc_report "ports"
select top cell
set bbox [box values]
puts [format "size %.2f um by %.2f um" [expr {([lindex $bbox 2] - [lindex $bbox 0]) / 200.0}] [expr {([lindex $bbox 3] - [lindex $bbox 1]) / 200.0}]]
file mkdir [file dirname $gds]
gds write $gds
puts "wrote $gds"
quit -noprompt
