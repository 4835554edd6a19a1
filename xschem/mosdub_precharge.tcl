# Precharge switch schematic

# Types out mosdub_precharge.sch beside this script. Devices stand in columns
# between a top and a bottom rail. Series devices are joined by wires, rails
# are wires, and the other nets are named by labels.
# A column whose top net is not a rail starts with a stub wire and a label,
# then a wire of no length at the top pin. That wire joins nothing new and
# is kept so that the schematic stays the same.

source [file join [file dirname [info script]] schematic.tcl]

proc device {x y name model L W nf reason {mult 1}} {
    emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$L W=$W nf=$nf mult=$mult $::area sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
    text [expr {$x + 70}] [expr {$y - 20}] $reason
}

# Place a column of devices, top first
# Each entry is {name model L W nf {D net G net S net B net} reason ?mult?}.
# A top or bottom net of "" means that the column ends in a label, not a
# rail.
proc column {x top_y bottom_y top_net bottom_net stack} {
    set pitch [expr {double($bottom_y - $top_y) / ([llength $stack] + 1)}]
    set previous_y $top_y
    set previous_net $top_net
    set index 0
    foreach entry $stack {
        lassign $entry name model L W nf nets reason mult
        if {$mult eq ""} {
            set mult 1
        }
        set y [expr {int($top_y + $pitch * ($index + 1))}]
        if {[string match pfet* $model]} {
            set top_pin S
            set bottom_pin D
        } else {
            set top_pin D
            set bottom_pin S
        }
        set top [dict get $nets $top_pin]
        # Join the top pin to the rail or the device above
        if {$index == 0 && $top_net eq ""} {
            wire [expr {$x + 20}] [expr {$y - 60}] [expr {$x + 20}] [expr {$y - 30}] $top
            label [expr {$x + 20}] [expr {$y - 60}] $top 1
            set previous_y [expr {$y - 30}]
            set previous_net $top
        }
        wire [expr {$x + 20}] $previous_y [expr {$x + 20}] [expr {$y - 30}] $top
        if {$previous_net ne $top} {
            error "$name: $top meets $previous_net"
        }
        if {$index > 0} {
            label [expr {$x + 20}] [expr {int(double($previous_y + $y - 30) / 2)}] $top 1
        }
        device $x $y $name $model $L $W $nf $reason $mult
        wire [expr {$x - 60}] $y [expr {$x - 20}] $y [dict get $nets G]
        label [expr {$x - 60}] $y [dict get $nets G]
        wire [expr {$x + 20}] $y [expr {$x + 50}] $y [dict get $nets B]
        label [expr {$x + 50}] $y [dict get $nets B] 1
        set previous_y [expr {$y + 30}]
        set previous_net [dict get $nets $bottom_pin]
        incr index
    }
    # End the column on its label or rail
    if {$bottom_net eq ""} {
        wire [expr {$x + 20}] $previous_y [expr {$x + 20}] [expr {$previous_y + 30}] $previous_net
        label [expr {$x + 20}] [expr {$previous_y + 30}] $previous_net 1
    } else {
        wire [expr {$x + 20}] $previous_y [expr {$x + 20}] $bottom_y $previous_net
        if {$previous_net ne $bottom_net} {
            error "column at $x: $previous_net meets $bottom_net"
        }
    }
}

proc rail {x1 x2 y net} {
    wire $x1 $y $x2 $y $net
    label $x1 $y $net
}

puts "type out mosdub_precharge.sch"

# Write the header, title and ports
emit "v {xschem version=3.4.5 file_version=1.2}"
foreach key {G K V S E} {
    emit "$key {}"
}
text -300 -1000 "Precharge switch with its output detector" 0.5
text -300 -1060 "Typed out by xschem/mosdub_precharge.tcl. Edit the script, not this file."
set index 0
foreach {kind net} {iopin VIN iopin VOUT iopin GND ipin PRECHARGE opin CHARGED} {
    emit "C {devices/$kind.sym} -300 [expr {-900 + 30 * $index}] 0 0 {name=p[expr {$index + 1}] lab=$net}"
    incr index
}

set P pfet_01v8
set N nfet_01v8
set H pfet_01v8_hvt

# Draw the switch and well selection
text 0 -1000 "Switch and well selection. The well follows the higher of VIN and VOUT, and VIN while the switch is on." 0.3
rail -20 2020 -900 VIN
rail -20 20 -500 VOUT
rail 1980 2020 -500 VOUT
column 0 -900 -500 VIN VOUT [list \
    [list Msw_a $H 0.15 1000 100 {S VIN D VOUT G gate B well} \
        "hvt 1000/0.15 um in 10 um fingers, twice, half of the switch. The 4000 um charge 4.7 nF to 25 mV below VIN in 483 ns at ss, 0 C, 1.1 V, and the idle block draws 10 nA from VIN at ff, 70 C, 1.4 V (precharge bench)" 2]]
column 2000 -900 -500 VIN VOUT [list \
    [list Msw_b $H 0.15 1000 100 {S VIN D VOUT G gate B well} \
        "the other half. ngspice's default binning takes the whole width of a device, and its hvt bins end near 1000 um" 2]]
column 500 -900 -500 VIN "" [list \
    [list Mwell_in $P 0.15 2 1 {S VIN D well G VOUT B well} \
        "2/0.15 um, well to VIN while VIN is higher"]]
column 1000 -900 -500 VIN "" [list \
    [list Mwell_on $P 0.15 2 1 {S VIN D well G gate B well} \
        "2/0.15 um, holds the well at VIN while the switch is on and VIN and VOUT are close"]]
column 1500 -900 -500 "" "" [list \
    [list Mwell_out $P 0.15 2 1 {S VOUT D well G VIN B well} \
        "2/0.15 um, well to VOUT while VOUT is higher"]]

# Draw the gate level shifter
text 0 -300 "Gate level shifter. The pull-down needs PRECHARGE and the detector together, so the switch stays off until the detector has seen VOUT low." 0.3
rail -20 720 -200 well
rail -20 1420 400 GND
column 0 -200 400 well GND [list \
    [list Mpull_gate $P 0.3 0.5 1 {S well D gate G gate_b B well} \
        "0.5/0.3 um, weak pull-up, long so that the pull-down stack wins"] \
    [list Mon_a $N 0.15 2 1 {D gate G PRECHARGE S on_mid B GND} \
        "2/0.15 um, pulls the gate to a tenth of VIN in 39 ns at ss, 0 C, 1.1 V, so the switch is on for most of the two TICKDs"] \
    [list Mon_b $N 0.15 2 1 {D on_mid G charging S GND B GND} \
        "2/0.15 um, matched to Mon_a"]]
column 700 -200 400 well GND [list \
    [list Mpull_gate_b $P 0.3 0.5 1 {S well D gate_b G gate B well} \
        "0.5/0.3 um, matched to Mpull_gate"] \
    [list Moff_a $N 0.15 1 1 {D gate_b G precharge_b S GND B GND} \
        "1/0.15 um, turns the switch off when PRECHARGE falls"]]
column 1400 -200 400 "" GND [list \
    [list Moff_b $N 0.15 1 1 {D gate_b G charging_b S GND B GND} \
        "1/0.15 um, turns the switch off when the detector sees VOUT near VIN"]]

# Draw the detector
text 0 600 "Detector. Mdiode and Msense compare VOUT with VIN at 16 times the current density in Msense, which puts the trip about 0.1 V below VIN. sense is cleared while PRECHARGE is low." 0.3
rail -20 2120 700 VIN
rail -20 2820 1500 GND
column 0 700 1500 VIN GND [list \
    [list Mref_p $P 4 0.42 1 {S VIN D bias G precharge_b B VIN} \
        "0.42/4 um, long, sets a bias of tens of nA while PRECHARGE is high"] \
    [list Mref_n $N 1 1.68 4 {D bias G bias S GND B GND} \
        "1.68/1 um in four 0.42 um fingers, mirror reference"]]
column 700 700 1500 "" GND [list \
    [list Mref_off $N 0.15 0.42 1 {D bias G precharge_b S GND B GND} \
        "0.42/0.15 um, grounds the bias while PRECHARGE is low, so the detector draws nothing"]]
text 1400 1600 "Mdiode sits on VOUT, in its own well at VOUT." 0.2
rail 1380 1420 1700 VOUT
column 1400 1700 2300 VOUT GND [list \
    [list Mdiode $P 0.5 8 4 {S VOUT D x G x B VOUT} \
        "8/0.5 um in four fingers, four times Msense, weak inversion at its bias"] \
    [list Msink_x $N 1 0.42 1 {D x G bias S GND B GND} \
        "0.42/1 um, one finger of the mirror, a quarter of the reference"]]
rail 1380 1420 2300 GND
emit "C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 2000 0 0 {name=Cx model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}"
text 1760 1980 "5 x 5 um, about 60 fF. Holds x against the gate of Mdiode over its well at VOUT, which lifted x with a fast VOUT and tripped the detector at 0.5 V."
wire 1700 1970 1700 1940 x
label 1700 1940 x 1
wire 1700 2030 1700 2060 GND
label 1700 2060 GND 1
column 2100 700 1500 VIN GND [list \
    [list Msense $P 0.5 2 1 {S VIN D sense_mid G x B VIN} \
        "2/0.5 um, a quarter of Mdiode"] \
    [list Menable $P 0.15 0.42 1 {S sense_mid D sense G precharge_b B VIN} \
        "0.42/0.15 um, opens the sense branch while PRECHARGE is high"] \
    [list Msink_sense $N 1 1.68 4 {D sense G bias S GND B GND} \
        "1.68/1 um in four fingers, four times Msink_x"]]
column 2800 700 1500 "" GND [list \
    [list Mclear $N 0.15 0.42 1 {D sense G precharge_b S GND B GND} \
        "0.42/0.15 um, holds sense low, in the state that keeps the switch off"]]

# Draw the logic on VIN
text 0 2500 "Logic on VIN. CHARGED waits for armed_b, whose slow fall hides the cleared sense node while the detector starts." 0.3
rail -20 2820 2600 VIN
rail -20 4220 3200 GND
# Each inverter is {name gate output width_p width_n reason}
set index 0
foreach inverter {
    {Minv PRECHARGE precharge_b 0.84 0.42 "0.84/0.15 and 0.42/0.15 um, minimum inverter"}
    {Mbuf1 sense charging_b 0.42 0.42 "0.42/0.15 um, minimum, the only load on sense"}
    {Mbuf2 charging_b charging 0.84 0.42 "0.84/0.15 and 0.42/0.15 um, drives Mon_b and the NOR"}
} {
    lassign $inverter name gate output width_p width_n reason
    column [expr {700 * $index}] 2600 3200 VIN GND [list \
        [list ${name}_p $P 0.15 $width_p 1 [list S VIN D $output G $gate B VIN] $reason] \
        [list ${name}_n $N 0.15 $width_n 1 [list D $output G $gate S GND B GND] ""]]
    incr index
}
column 2100 2600 3200 VIN GND [list \
    [list Marm_p $P 0.15 0.42 1 {S VIN D armed_b G PRECHARGE B VIN} \
        "0.42/0.15 um, clears armed_b at once when PRECHARGE falls"] \
    [list Marm_n $N 8 0.42 1 {D armed_b G PRECHARGE S GND B GND} \
        "0.42/8 um, weak, lets armed_b fall over some nanoseconds"]]
column 2800 2600 3200 VIN GND [list \
    [list Mnor_pa $P 0.15 1.68 1 {S VIN D nor_mid G armed_b B VIN} \
        "1.68/0.15 um, series pull-up of the NOR, drives a flip-flop and two gates"] \
    [list Mnor_pb $P 0.15 1.68 1 {S nor_mid D CHARGED G charging B VIN} \
        "1.68/0.15 um, matched to Mnor_pa"] \
    [list Mnor_na $N 0.15 0.42 1 {D CHARGED G armed_b S GND B GND} \
        "0.42/0.15 um, minimum"]]
column 3500 2600 3200 "" GND [list \
    [list Mnor_nb $N 0.15 0.42 1 {D CHARGED G charging S GND B GND} \
        "0.42/0.15 um, minimum"]]
column 4200 2600 3200 "" GND [list \
    [list Marm_cap $N 2 2 1 {D GND G armed_b S GND B GND} \
        "2/2 um gate as a capacitor of about 40 fF on armed_b"]]

# Write the schematic
write_schematic mosdub_precharge
