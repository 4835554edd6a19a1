# Comparator schematic

# Types out mosdub_comparator.sch beside this script. Devices stand in
# columns between rail wires, and wires join stacked devices, the gates of
# each inverter and the cross-coupled pairs. Gates meet the opposite node of
# a pair through a crossing of wires, and crossing wires do not connect in
# xschem. The StrongARM and the level shifter are mirror images about their
# middle, so each wire of their left half is drawn once with its net on each
# side. Devices are written in the order of the netlist that the benches use.

source [file join [file dirname [info script]] schematic.tcl]

# Draw a wire of a left half and its mirror image about middle
proc wires {middle x1 y1 x2 y2 left right} {
    wire $x1 $y1 $x2 $y2 $left
    wire [expr {2 * $middle - $x1}] $y1 [expr {2 * $middle - $x2}] $y2 $right
}

# Place a MOSFET by the x of its drain and source
# side is the side of its gate (left or right). A device turned over puts
# its drain on top for a PMOS. The size reason stands at text_x, to the
# right of it, or right-aligned to it when text_x is left of the device.
proc mos {name model line y side turned L W nf reason text_x} {
    set flip [expr {$side eq "right"}]
    set rotation 0
    if {$turned} {
        set rotation 2
        set flip [expr {!$flip}]
    }
    set x [expr {$side eq "right" ? $line + 20 : $line - 20}]
    emit "C {sky130_fd_pr/$model.sym} $x $y $rotation $flip {name=$name L=$L W=$W nf=$nf mult=1 $::area sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
    text $text_x [expr {$y - 45}] $reason 0.2 [expr {$text_x < $line}]
}

# Place a column of devices with their gates on the left, top first
# Each entry is {name model y L W nf top bottom gate body reason}, with the
# nets at its top and bottom pins. A gate of "" gets no stub, for a gate
# wired by the caller. A top or bottom net of "" ends the column in a label,
# a bottom net of "none" leaves the bottom pin to the caller, and any other
# net runs the column to the rail at top_y or bottom_y. Each node between
# two devices is named by a label halfway.
proc column {line top_y bottom_y top_net bottom_net stack} {
    set previous_y $top_y
    set previous_net $top_net
    set index 0
    foreach entry $stack {
        lassign $entry name model y L W nf top bottom gate body reason
        # Join the top pin to the rail, a label or the device above
        if {$index == 0 && $top_net eq ""} {
            set previous_y [expr {$y - 60}]
            set previous_net $top
            label $line $previous_y $top 1
        }
        if {$previous_net ne $top} {
            error "$name: $top meets $previous_net"
        }
        wire $line $previous_y $line [expr {$y - 30}] $top
        if {$index > 0} {
            label $line [expr {($previous_y + $y - 30) / 2}] $top 1
        }
        mos $name $model $line $y left 0 $L $W $nf $reason [expr {$line + 50}]
        if {$gate ne ""} {
            wire [expr {$line - 40}] $y [expr {$line - 80}] $y $gate
            label [expr {$line - 80}] $y $gate
        }
        wire $line $y [expr {$line + 30}] $y $body
        label [expr {$line + 30}] $y $body 1
        set previous_y [expr {$y + 30}]
        set previous_net $bottom
        incr index
    }
    # End the column on its label or rail
    if {$bottom_net eq "none"} {
        return
    } elseif {$bottom_net eq ""} {
        wire $line $previous_y $line [expr {$previous_y + 30}] $previous_net
        label $line [expr {$previous_y + 30}] $previous_net 1
    } else {
        if {$previous_net ne $bottom_net} {
            error "column at $line: $previous_net meets $bottom_net"
        }
        wire $line $previous_y $line $bottom_y $previous_net
    }
}

# Place an inverter between rails at top and top + 400
# Its gates share a wire, which takes the input by a label or, when from is
# given, by a wire from the output node of the inverter at from.
proc inverter {line top supply input output p n from} {
    lassign $p pname pwidth preason
    lassign $n nname nlength nwidth nreason
    column $line $top [expr {$top + 400}] $supply GND [list \
        [list $pname pfet_01v8 [expr {$top + 100}] 0.15 $pwidth 1 $supply $output "" $supply $preason] \
        [list $nname nfet_01v8 [expr {$top + 300}] $nlength $nwidth 1 $output GND "" GND $nreason]]
    set bus [expr {$line - 60}]
    wire [expr {$line - 40}] [expr {$top + 100}] $bus [expr {$top + 100}] $input
    wire [expr {$line - 40}] [expr {$top + 300}] $bus [expr {$top + 300}] $input
    wire $bus [expr {$top + 100}] $bus [expr {$top + 300}] $input
    if {$from eq ""} {
        wire $bus [expr {$top + 240}] [expr {$bus - 40}] [expr {$top + 240}] $input
        label [expr {$bus - 40}] [expr {$top + 240}] $input
    } else {
        wire $from [expr {$top + 240}] $bus [expr {$top + 240}] $input
    }
}

# Draw a rail with its label at the left end
proc rail {x1 x2 y net} {
    wire $x1 $y $x2 $y $net
    label $x1 $y $net
}

puts "type out mosdub_comparator.sch"

# Write the header, title and ports
emit "v {xschem version=3.4.5 file_version=1.2}"
foreach key {G K V S E} {
    emit "$key {}"
}
text 0 -300 "Comparator" 0.4
text 0 -250 "Typed out by xschem/mosdub_comparator.tcl. Edit the script, not this file."
set index 0
foreach {kind net} {iopin VOUT iopin VIN iopin GND ipin TAP ipin VREF ipin TICK opin ABOVE opin VALID} {
    emit "C {devices/$kind.sym} -200 [expr {-200 + 30 * $index}] 0 0 {name=p[expr {$index + 1}] lab=$net}"
    incr index
}

set minimum "0.42/0.15 um, minimum size"

# Draw the reference capacitor
text 0 100 "Reference capacitor. The input pair kicks TAP and VREF alike at each strobe, so VREF carries the capacitance that gives it the same kick as TAP and the kickback adds no offset." 0.3
emit "C {sky130_fd_pr/cap_mim_m3_1.sym} 0 250 0 0 {name=Cref model=cap_mim_m3_1 W=25.7 L=25.7 MF=1 spiceprefix=X}"
text 60 230 "25.7 x 25.7 um, 1.34 pF. TAP carries 1.40 pF (Cbottom 0.90 pF, Ctop 0.49 pF to VOUT, 10 fF wire). VREF recovers through its 10 kohm during the decision and TAP does not, so 4% less matches the kicks at the split at every corner."
wire 0 220 0 190 VREF
label 0 190 VREF 1
wire 0 280 0 310 GND
label 0 310 GND 1

# Draw the strobe input inverter on VIN
text 0 500 "Strobe input, VIN domain. Only the level shifter gates load TICK and tick_bar." 0.3
rail 100 500 600 VIN
rail 100 500 1000 GND
inverter 300 600 VIN TICK tick_bar \
    [list Mtick_p 0.42 "0.42/0.15 um, minimum size, drives one level shifter gate"] \
    [list Mtick_n 0.15 0.42 "0.42/0.15 um, minimum size"] ""

# Draw the strobe level shifter
# Each side stacks its PMOS over its NMOS. The PMOS gates face the middle
# and cross, and the NMOS gates take TICK and tick_bar from outside.
text 0 1300 "Strobe level shifter. Cross-coupled, so it draws current only while it switches." 0.3
set top 1400
rail 100 900 $top VOUT
rail 100 900 [expr {$top + 400}] GND
mos Mshift_a nfet_01v8 300 [expr {$top + 300}] left 0 0.15 0.84 1 \
    "0.84/0.15 um, W 0.84 u at 1.1 V gate drive overpowers the 0.5 u long PMOS" 190
mos Mshift_b nfet_01v8 700 [expr {$top + 300}] right 0 0.15 0.84 1 \
    "0.84/0.15 um, matched to XMshift_a" 810
mos Mshift_pa pfet_01v8 300 [expr {$top + 100}] right 0 0.5 0.42 1 \
    "0.42/0.5 um, L 0.5 u keeps the pull-up weak against the NMOS" 190
mos Mshift_pb pfet_01v8 700 [expr {$top + 100}] left 0 0.5 0.42 1 \
    "0.42/0.5 um, matched to XMshift_pa" 810
# Join each side to the rails and name its node
wires 500 300 $top 300 [expr {$top + 70}] VOUT VOUT
wires 500 300 [expr {$top + 130}] 300 [expr {$top + 270}] shift_low shift_high
wires 500 300 [expr {$top + 330}] 300 [expr {$top + 400}] GND GND
label 300 [expr {$top + 250}] shift_low
label 700 [expr {$top + 250}] shift_high 1
# Tie the bodies
wires 500 300 [expr {$top + 100}] 270 [expr {$top + 100}] VOUT VOUT
label 270 [expr {$top + 100}] VOUT
label 730 [expr {$top + 100}] VOUT 1
wires 500 300 [expr {$top + 300}] 330 [expr {$top + 300}] GND GND
label 330 [expr {$top + 300}] GND 1
label 670 [expr {$top + 300}] GND
# Take the strobe into the NMOS gates
wires 500 260 [expr {$top + 300}] 220 [expr {$top + 300}] TICK tick_bar
label 220 [expr {$top + 300}] TICK
label 780 [expr {$top + 300}] tick_bar 1
# Cross each node to the PMOS gate of the other side
wires 500 340 [expr {$top + 100}] 360 [expr {$top + 100}] shift_high shift_low
wires 500 360 [expr {$top + 100}] 360 [expr {$top + 220}] shift_high shift_low
wires 500 300 [expr {$top + 180}] 400 [expr {$top + 180}] shift_low shift_high
wires 500 400 [expr {$top + 180}] 600 [expr {$top + 220}] shift_low shift_high
wires 500 600 [expr {$top + 220}] 640 [expr {$top + 220}] shift_low shift_high

# Draw the strobe buffers
# Each inverter drives the next by a wire, and labels name every output for
# the latches and the StrongARM.
text 0 2100 "Strobe buffers. The latches open on strobe, and the StrongARM follows two inverters later, so the latches close before its outputs reset." 0.3
set top 2200
rail 100 2100 $top VOUT
rail 100 2100 [expr {$top + 400}] GND
inverter 300 $top VOUT shift_low strobe \
    [list Mstrobe_p 0.42 $minimum] [list Mstrobe_n 0.15 0.42 $minimum] ""
inverter 900 $top VOUT strobe strobe_bar \
    [list Mstrobe_bar_p 0.42 $minimum] [list Mstrobe_bar_n 0.15 0.42 $minimum] 300
inverter 1500 $top VOUT strobe_bar strobe_delayed \
    [list Mdelay_p 0.42 "0.42/0.15 um, minimum size, sets the latch-to-reset margin"] \
    [list Mdelay_n 0.15 0.42 $minimum] 900
inverter 2100 $top VOUT strobe_delayed clock_bar \
    [list Mclock_p 0.84 "0.84/0.15 um, W 0.84 u drives the tail and four reset gates"] \
    [list Mclock_n 0.15 0.42 $minimum] 1500

# Draw the StrongARM
# The tail feeds the input pair, each input device feeds its latch stack,
# and the latch gates face the middle and cross. The reset devices hang
# from their nodes outside the stacks.
text 0 2900 "PMOS-input StrongARM. clock_bar low evaluates, high resets every internal node to GND. side_below rises when TAP < VREF, side_above when TAP > VREF." 0.3
set top 3000
rail 900 1100 $top VOUT
rail 100 1900 [expr {$top + 900}] GND
mos Mtail pfet_01v8 1000 [expr {$top + 100}] left 0 0.15 1 1 \
    "1/0.15 um, W 1 u keeps the tail drop small at 1 mV overdrive" 1050
mos Minput_tap pfet_01v8 700 [expr {$top + 300}] left 0 0.5 2 1 \
    "2/0.5 um, 2 x 0.5 u: about 1 um2 a side for an offset near 10 mV" 750
mos Minput_ref pfet_01v8 1300 [expr {$top + 300}] right 0 0.5 2 1 \
    "2/0.5 um, matched to XMinput_tap" 1350
mos Mlatch_pb pfet_01v8 700 [expr {$top + 500}] right 0 0.15 0.42 1 $minimum 140
mos Mlatch_pa pfet_01v8 1300 [expr {$top + 500}] left 0 0.15 0.42 1 $minimum 1860
mos Mlatch_nb nfet_01v8 700 [expr {$top + 700}] right 0 0.15 0.84 1 \
    "0.84/0.15 um, W 0.84 u sets the metastable level under the detector threshold" 140
mos Mlatch_na nfet_01v8 1300 [expr {$top + 700}] left 0 0.15 0.84 1 \
    "0.84/0.15 um, matched to XMlatch_nb" 1860
mos Mreset_tap nfet_01v8 200 [expr {$top + 780}] left 0 0.15 0.42 1 $minimum 250
mos Mreset_ref nfet_01v8 1800 [expr {$top + 780}] right 0 0.15 0.42 1 $minimum 1750
mos Mreset_below nfet_01v8 450 [expr {$top + 780}] left 0 0.15 0.42 1 $minimum 500
mos Mreset_above nfet_01v8 1550 [expr {$top + 780}] right 0 0.15 0.42 1 $minimum 1500
# Join the tail
wire 1000 [expr {$top + 70}] 1000 $top VOUT
wire 1000 [expr {$top + 130}] 1000 [expr {$top + 200}] tail
wire 700 [expr {$top + 200}] 1300 [expr {$top + 200}] tail
label 850 [expr {$top + 200}] tail
wire 960 [expr {$top + 100}] 920 [expr {$top + 100}] clock_bar
label 920 [expr {$top + 100}] clock_bar
wire 1000 [expr {$top + 100}] 1030 [expr {$top + 100}] VOUT
label 1030 [expr {$top + 100}] VOUT 1
# Join each side's stack from the tail to GND and name its nodes
wires 1000 700 [expr {$top + 200}] 700 [expr {$top + 270}] tail tail
wires 1000 700 [expr {$top + 330}] 700 [expr {$top + 470}] drain_tap drain_ref
wires 1000 700 [expr {$top + 530}] 700 [expr {$top + 670}] side_below side_above
wires 1000 700 [expr {$top + 730}] 700 [expr {$top + 900}] GND GND
# Take the inputs
wires 1000 660 [expr {$top + 300}] 640 [expr {$top + 300}] TAP VREF
label 640 [expr {$top + 300}] TAP
label 1360 [expr {$top + 300}] VREF 1
# Tie the bodies
wires 1000 700 [expr {$top + 300}] 730 [expr {$top + 300}] VOUT VOUT
label 730 [expr {$top + 300}] VOUT 1
label 1270 [expr {$top + 300}] VOUT
wires 1000 700 [expr {$top + 500}] 670 [expr {$top + 500}] VOUT VOUT
label 670 [expr {$top + 500}] VOUT
label 1330 [expr {$top + 500}] VOUT 1
wires 1000 700 [expr {$top + 700}] 670 [expr {$top + 700}] GND GND
label 670 [expr {$top + 700}] GND
label 1330 [expr {$top + 700}] GND 1
# Hang the reset devices from the drain and side nodes
wires 1000 700 [expr {$top + 400}] 200 [expr {$top + 400}] drain_tap drain_ref
wires 1000 200 [expr {$top + 400}] 200 [expr {$top + 750}] drain_tap drain_ref
wires 1000 700 [expr {$top + 560}] 450 [expr {$top + 560}] side_below side_above
wires 1000 450 [expr {$top + 560}] 450 [expr {$top + 750}] side_below side_above
label 620 [expr {$top + 400}] drain_tap
label 1380 [expr {$top + 400}] drain_ref 1
label 620 [expr {$top + 560}] side_below
label 1380 [expr {$top + 560}] side_above 1
foreach line {200 450} {
    wires 1000 $line [expr {$top + 810}] $line [expr {$top + 900}] GND GND
    wires 1000 [expr {$line - 40}] [expr {$top + 780}] [expr {$line - 60}] [expr {$top + 780}] clock_bar clock_bar
    label [expr {$line - 60}] [expr {$top + 780}] clock_bar
    label [expr {2000 - $line + 60}] [expr {$top + 780}] clock_bar 1
    wires 1000 $line [expr {$top + 780}] [expr {$line + 30}] [expr {$top + 780}] GND GND
    label [expr {$line + 30}] [expr {$top + 780}] GND 1
    label [expr {2000 - $line - 30}] [expr {$top + 780}] GND
}
# Join each side's latch gates
wires 1000 740 [expr {$top + 500}] 760 [expr {$top + 500}] side_above side_below
wires 1000 740 [expr {$top + 700}] 760 [expr {$top + 700}] side_above side_below
wires 1000 760 [expr {$top + 500}] 760 [expr {$top + 700}] side_above side_below
# Cross each side node to the latch gates of the other side
wires 1000 700 [expr {$top + 580}] 800 [expr {$top + 580}] side_below side_above
wires 1000 800 [expr {$top + 580}] 1200 [expr {$top + 620}] side_below side_above
wires 1000 1200 [expr {$top + 620}] 1240 [expr {$top + 620}] side_below side_above

# Draw the decision detectors and the decided gate
text 0 4100 "Decision detectors. A strong PMOS and a long NMOS put the threshold above the common-mode level that both outputs reach before they split." 0.3
set top 4200
rail 100 1900 $top VOUT
rail 100 1900 [expr {$top + 500}] GND
column 300 $top [expr {$top + 500}] VOUT GND [list \
    [list Mdetect_below_p pfet_01v8 [expr {$top + 100}] 0.15 0.84 1 VOUT below_bar side_below VOUT \
        "0.84/0.15 um, W 0.84 u against a long NMOS raises the threshold"] \
    [list Mdetect_below_n nfet_01v8 [expr {$top + 300}] 0.5 0.42 1 below_bar GND side_below GND \
        "0.42/0.5 um, L 0.5 u raises the threshold"]]
column 900 $top [expr {$top + 500}] VOUT GND [list \
    [list Mdetect_above_p pfet_01v8 [expr {$top + 100}] 0.15 0.84 1 VOUT above_bar side_above VOUT \
        "0.84/0.15 um, matched to XMdetect_below_p"] \
    [list Mdetect_above_n nfet_01v8 [expr {$top + 300}] 0.5 0.42 1 above_bar GND side_above GND \
        "0.42/0.5 um, matched to XMdetect_below_n"]]
column 1500 $top [expr {$top + 500}] VOUT GND [list \
    [list Mdecided_pb pfet_01v8 [expr {$top + 100}] 0.15 0.42 1 VOUT decided below_bar VOUT $minimum] \
    [list Mdecided_nb nfet_01v8 [expr {$top + 250}] 0.15 0.42 1 decided decided_stack below_bar GND $minimum] \
    [list Mdecided_na nfet_01v8 [expr {$top + 400}] 0.15 0.42 1 decided_stack GND above_bar GND $minimum]]
column 1900 $top "" VOUT none [list \
    [list Mdecided_pa pfet_01v8 [expr {$top + 100}] 0.15 0.42 1 VOUT decided above_bar VOUT $minimum]]
# Join the parallel pull-up to the output
wire 1900 [expr {$top + 130}] 1900 [expr {$top + 175}] decided
wire 1900 [expr {$top + 175}] 1500 [expr {$top + 175}] decided
# Draw the VALID latch
# The pass gate joins decided to valid_hold while strobe is high, and the
# clocked keeper holds valid_hold while strobe is low.
text 0 4900 "VALID latch. Transparent while strobe is high, so it clears as the strobe rises and sets on a decision." 0.3
set top 5000
rail 700 1700 $top VOUT
rail 700 1700 [expr {$top + 700}] GND
mos Mvalid_pass_n nfet_01v8 300 [expr {$top + 300}] left 0 0.15 0.42 1 $minimum 180
mos Mvalid_pass_p pfet_01v8 600 [expr {$top + 300}] left 1 0.15 0.42 1 $minimum 650
wire 300 [expr {$top + 270}] 300 [expr {$top + 220}] valid_hold
wire 300 [expr {$top + 220}] 600 [expr {$top + 220}] valid_hold
wire 600 [expr {$top + 220}] 600 [expr {$top + 270}] valid_hold
label 450 [expr {$top + 220}] valid_hold 1
wire 300 [expr {$top + 330}] 300 [expr {$top + 380}] decided
wire 300 [expr {$top + 380}] 600 [expr {$top + 380}] decided
wire 600 [expr {$top + 380}] 600 [expr {$top + 330}] decided
label 450 [expr {$top + 380}] decided 1
wire 260 [expr {$top + 300}] 220 [expr {$top + 300}] strobe
label 220 [expr {$top + 300}] strobe
wire 560 [expr {$top + 300}] 520 [expr {$top + 300}] strobe_bar
label 520 [expr {$top + 300}] strobe_bar
wire 300 [expr {$top + 300}] 330 [expr {$top + 300}] GND
label 330 [expr {$top + 300}] GND 1
wire 600 [expr {$top + 300}] 630 [expr {$top + 300}] VOUT
label 630 [expr {$top + 300}] VOUT 1
inverter 1000 $top VOUT valid_hold valid_hold_bar \
    [list Mvalid_inv_p 0.42 $minimum] [list Mvalid_inv_n 0.15 0.42 $minimum] ""
wire 1000 [expr {$top + 400}] 1000 [expr {$top + 700}] GND
column 1600 $top [expr {$top + 700}] VOUT GND [list \
    [list Mvalid_keep_pc pfet_01v8 [expr {$top + 100}] 0.15 0.42 1 VOUT valid_keep_p strobe VOUT $minimum] \
    [list Mvalid_keep_p pfet_01v8 [expr {$top + 250}] 0.15 0.42 1 valid_keep_p valid_hold valid_hold_bar VOUT $minimum] \
    [list Mvalid_keep_n nfet_01v8 [expr {$top + 400}] 0.15 0.42 1 valid_hold valid_keep_n valid_hold_bar GND $minimum] \
    [list Mvalid_keep_nc nfet_01v8 [expr {$top + 550}] 0.15 0.42 1 valid_keep_n GND strobe_bar GND $minimum]]

# Draw the ABOVE latch
# Two NAND gates hold each other's output. Each has its series NMOS under
# one PMOS and the other PMOS beside it.
text 0 5900 "ABOVE latch. A NAND set-reset pair holds the last decision, since both detector outputs sit high through the reset and while undecided." 0.3
set top 6000
rail 100 1700 $top VOUT
rail 100 1700 [expr {$top + 500}] GND
foreach {line name input output other stack} {
    300 set above_bar above_hold above_hold_bar above_set_stack
    1200 clear below_bar above_hold_bar above_hold above_clear_stack
} {
    set suffix [expr {$name eq "set" ? "a" : "b"}]
    column $line $top [expr {$top + 500}] VOUT GND [list \
        [list Mabove_${name}_p$suffix pfet_01v8 [expr {$top + 100}] 0.15 0.42 1 VOUT $output $input VOUT $minimum] \
        [list Mabove_${name}_n$suffix nfet_01v8 [expr {$top + 250}] 0.15 0.42 1 $output $stack $input GND $minimum] \
        [list Mabove_${name}_nq nfet_01v8 [expr {$top + 400}] 0.15 0.42 1 $stack GND $other GND $minimum]]
    column [expr {$line + 400}] $top "" VOUT none [list \
        [list Mabove_${name}_pq pfet_01v8 [expr {$top + 100}] 0.15 0.42 1 VOUT $output $other VOUT $minimum]]
    wire [expr {$line + 400}] [expr {$top + 130}] [expr {$line + 400}] [expr {$top + 175}] $output
    wire [expr {$line + 400}] [expr {$top + 175}] $line [expr {$top + 175}] $output
}

# Draw the outputs on VIN
text 0 6700 "Outputs, VIN domain. Two inverters from the held node, so a comparator without supply reads VALID = 0." 0.3
set top 6800
rail 100 2100 $top VIN
rail 100 2100 [expr {$top + 400}] GND
inverter 300 $top VIN valid_hold valid_low_bar \
    [list Mvalid_out1_p 0.42 $minimum] [list Mvalid_out1_n 0.15 0.42 $minimum] ""
inverter 900 $top VIN valid_low_bar VALID \
    [list Mvalid_out2_p 0.42 "0.42/0.15 um, minimum size, one flip-flop input"] \
    [list Mvalid_out2_n 0.15 0.42 $minimum] 300
inverter 1500 $top VIN above_hold above_low_bar \
    [list Mabove_out1_p 0.42 $minimum] [list Mabove_out1_n 0.15 0.42 $minimum] ""
inverter 2100 $top VIN above_low_bar ABOVE \
    [list Mabove_out2_p 0.42 "0.42/0.15 um, minimum size, one flip-flop input"] \
    [list Mabove_out2_n 0.15 0.42 $minimum] 1500

# Put the devices in the netlist order of the benches
# Each device line moves to a slot of a device line, so the drawing keeps
# its sections.
set order {
    Cref Mtick_p Mtick_n Mshift_a Mshift_b Mshift_pa Mshift_pb Mstrobe_p Mstrobe_n
    Mstrobe_bar_p Mstrobe_bar_n Mdelay_p Mdelay_n Mclock_p Mclock_n Mtail Minput_tap
    Minput_ref Mlatch_pb Mlatch_pa Mlatch_nb Mlatch_na Mreset_tap Mreset_ref
    Mreset_below Mreset_above Mdetect_below_p Mdetect_below_n Mdetect_above_p
    Mdetect_above_n Mdecided_pb Mdecided_pa Mdecided_nb Mdecided_na Mvalid_pass_n
    Mvalid_pass_p Mvalid_inv_p Mvalid_inv_n Mvalid_keep_pc Mvalid_keep_p
    Mvalid_keep_n Mvalid_keep_nc Mabove_set_pa Mabove_set_pq Mabove_set_na
    Mabove_set_nq Mabove_clear_pb Mabove_clear_pq Mabove_clear_nb Mabove_clear_nq
    Mvalid_out1_p Mvalid_out1_n Mvalid_out2_p Mvalid_out2_n Mabove_out1_p
    Mabove_out1_n Mabove_out2_p Mabove_out2_n
}
set slots {}
set index 0
foreach line $out {
    if {[regexp {^C \{sky130_fd_pr/[^ ]+\} [^\{]+\{name=(\S+)} $line -> name]} {
        lappend slots $index
        set device($name) $line
    }
    incr index
}
if {[llength $slots] != [llength $order] || [array size device] != [llength $order]} {
    error "[llength $slots] devices drawn, [llength $order] in the order"
}
foreach slot $slots name $order {
    lset out $slot $device($name)
}

# Write the schematic
write_schematic mosdub_comparator
