# Output divider schematic

# Types out mosdub_divider.sch beside this script. Every device joins its
# nets through labels. The tap-select tree is regular, so it is written by
# loops: tree level k is driven by trim bit k and joins the nodes of level
# k - 1 in pairs, level 0 joining the taps of the trim string.

source [file join [file dirname [info script]] schematic.tcl]

# Sizes
# One unit is res_high_po_1p41 by 150 um, 34.9 kohm at tt.
# 212 um2 gives 0.145% sigma a unit, under the 0.25% that a step needs
set unit_length 150
# Puts Rtop near 152 units at mid-code, so the threshold centres on 1.800 V
set fixed_count 135
# Trims the centre with the 2.4 kohm of the five closed switches at tt
set adjust_length 207
# Near 460 ohm a switch; wider gates push the trim taps at a step
set switch_width 4
set switch_fingers 2
# MIM sides of TAP to VOUT (1.82 pF) and TAP to GND (3.64 pF) in um
set top_side 30.03
set bottom_side 42.525
# One bank unit, 8.5 fF, the ratio's change for one code
set bank_side 1.91
# Twice as many small units on GND as on VOUT at code 0
set spare_count 14
# Share of VOUT wells that the trim units give up for the tree's gates
set tree_allowance 0.02

# Place a res_high_po_1p41 instance or bus of instances
proc resistor {name x y top bottom body length} {
    emit "C {sky130_fd_pr/res_high_po_1p41.sym} $x $y 0 0 {name=$name L=$length model=res_high_po_1p41 spiceprefix=X mult=1}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
    label [expr {$x - 20}] $y $body
}

# Place a kit MOSFET with its four nets
# The upper pin is the drain of an NMOS and the source of a PMOS.
proc mos {name model x y upper gate lower body L W nf} {
    emit "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$L W=$W nf=$nf mult=1 $::area sa=0 sb=0 sd=0 model=$model spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $upper
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] [expr {$y + 30}] $lower
    label [expr {$x + 20}] $y $body
}

# Choose the body of every unit
# Walk the string from VOUT down at code 0 and keep a running sum of each
# unit's share of VOUT, its voltage over VOUT. A unit goes over the VOUT
# well when the sum reaches one half, so every stretch of string has as much
# poly capacitance to VOUT as its voltage asks for. The trim units give up
# tree_allowance of their share to balance the tree switches, whose gates
# sit on VOUT. Returns the bodies of each bus in the order of its indices,
# highest first.
proc bodies {} {
    # Code 0 selects tap 16
    set fixed $::fixed_count
    set adjust [expr {$::adjust_length / double($::unit_length)}]
    set total [expr {$fixed + $adjust + 16 + 76}]
    set tap [expr {76 / $total}]

    # List every unit's share in string order
    set walk {}
    for {set i 0} {$i < $fixed} {incr i} {
        lappend walk fixed [expr {1 - ($i + 0.5) / $total}]
    }
    lappend walk adjust [expr {1 - ($fixed + $adjust / 2) / $total}]
    for {set k 0} {$k < 31} {incr k} {
        set share [expr {$k < 16 ? 1 - ($fixed + $adjust + $k + 0.5) / $total : $tap}]
        lappend walk trim [expr {$share - $::tree_allowance}]
    }
    for {set k 75} {$k >= 0} {incr k -1} {
        lappend walk bottom [expr {($k + 0.5) / $total}]
    }

    # Assign the bodies
    set sum 0.0
    set result [dict create fixed {} adjust {} trim {} bottom {}]
    foreach {part share} $walk {
        set sum [expr {$sum + $share}]
        if {$sum >= 0.5} {
            set sum [expr {$sum - 1}]
            dict lappend result $part VOUT
        } else {
            dict lappend result $part GND
        }
    }

    # Put the trim bus in index order
    dict set result trim [lreverse [dict get $result trim]]
    return $result
}

# Place a MIM capacitor
proc mim {name x y top bottom side} {
    emit "C {sky130_fd_pr/cap_mim_m3_1.sym} $x $y 0 0 {name=$name model=cap_mim_m3_1 W=$side L=$side MF=1 spiceprefix=X}"
    label $x [expr {$y - 30}] $top
    label $x [expr {$y + 30}] $bottom
}

puts "type out mosdub_divider.sch"
set body [bodies]
puts "bodies on VOUT: [llength [lsearch -all [dict get $body fixed] VOUT]] of $fixed_count fixed, [llength [lsearch -all [dict get $body trim] VOUT]] of 31 trim, [llength [lsearch -all [dict get $body bottom] VOUT]] of 76 lower"

# Write the header, title and ports
emit "v {xschem version=3.4.5 file_version=1.2}"
foreach key {G K V S E} {
    emit "$key {}"
}
text 0 -300 "Trimmed output divider" 0.3
text 0 -260 "res_high_po_1p41 string of identical 150 um units, 34.9 kohm each at tt. From 7.4 Mohm at code -16 to 8.5 Mohm at code 15, so it draws about 0.24 uA at 1.8 V at typical resistance." 0.3
text 0 -230 "Threshold = VREF (1 + Rtop / Rbottom). Rbottom is 76 units, so each code, which moves the tap by one unit, moves the threshold by VREF / 76 = 7.9 mV." 0.3
text 0 -200 "The trim sees u = code + 16 (bit 4 inverted). The tree joins TAP to string tap t\[u\], u units below the fixed string, so Rtop is 152 units at u = 15.5 and the thresholds centre on 1.800 V." 0.3
text 0 -170 "Typed out by xschem/mosdub_divider.tcl. Edit the script, not this file."
set index 0
foreach {kind net} {iopin VOUT iopin VIN iopin GND ipin TRIM0 ipin TRIM1 ipin TRIM2 ipin TRIM3 ipin TRIM4 opin TAP} {
    emit "C {devices/$kind.sym} -100 [expr {-100 + 30 * $index}] 0 0 {name=p[expr {$index + 1}] lab=$net}"
    incr index
}

# Draw the fixed upper string
text 0 200 "Fixed upper string, 135 units and an adjust resistor of one and a half units less the five tree switches." 0.3
text 0 230 "Every unit of the divider is the same 1.41 um by 150 um strip, 212 um2. The kit gives 2.06% um sigma for the body and 6.3% um for the head, so a unit has 0.145% sigma, and every step has the spread of one unit." 0.2
text 0 250 "Identical strips keep the ratios over corners and temperature, since the head has its own corner and no temperature coefficient. Narrower strips of the same length miss 0.25%." 0.2
text 0 270 "Each strip has about 40 fF of poly to its body, 10 pF along the string. A node at a fraction v of VOUT needs v of a VOUT step on that capacitance, so each unit sits over an n-well on VOUT or over substrate, and along the string the share on VOUT follows v. A unit on the wrong side is a charge of 40 fF times the step, which reaches the tap through the string in microseconds." 0.2
resistor Rfixed\[134:0\] 100 330 VOUT,f\[133:0\] f\[133:0\],f134 [join [dict get $body fixed] ,] $unit_length
text 140 320 "135 units. The bodies are chosen by the bodies procedure of the script, VOUT wells near VOUT and more substrate toward the tap."
text 140 300 "With the whole fixed string on VOUT and the rest on substrate, a 10 mV step left the tap 0.81 mV low at 100 ns and 0.35 mV high at 10 us, output-referred, as each side relaxed through the string. Balanced, it stays within 0.05 mV after 100 ns at code 0 at tt, ss and ff."
resistor Radjust 400 330 f134 t\[0\] [dict get $body adjust] $adjust_length
text 440 320 "207 um, 48.0 kohm, puts the centre on 1.800 V with the 2.4 kohm switch string at tt. A strip of half a unit would miss 0.25% sigma."

# Draw the trim string
text 0 450 "Trim string of 31 units between taps t\[0\] and t\[31\]. Below the selected tap the string carries no current." 0.3
resistor Rtrim\[30:0\] 100 530 t\[30:0\] t\[31:1\] [join [dict get $body trim] ,] $unit_length
text 140 520 "31 units, one a code. Bodies as at code 0, where the units below the tap sit at the tap voltage."
text 140 500 "The trim units take 0.02 less than their share of VOUT wells. The gates of the 31 closed tree switches sit on VOUT and pull the trim taps up at a step, and their junctions on substrate do not offset that."

# Draw the tap-select tree
# Level k selects the odd child when bit k of u is set. Bit 4 of u is the
# inverse of TRIM4, so level 4 swaps its gates.
text 0 650 "Tap-select tree of nfet_01v8 switches from TAP to t\[u\], a level a trim bit, so every path passes five switches and no decoder is needed." 0.3
text 0 680 "The tree sits at the tap end, where every switch source is near VREF at the threshold whatever the code, so the five switches add the same resistance to every code. Gates swing to VOUT, giving 1.2 V of drive." 0.2
text 0 700 "An off switch has its gate 0.6 V below its source, so it leaks nothing that moves a step at ff_hot. 4 um by 0.15 um in two fingers keeps each switch near 460 ohm, so the ten switches that change at the step from code -1 to 0 add little to the 0.145% of one unit." 0.2
text 0 720 "The switches are no wider, since the gate capacitance of the closed ones to VOUT pushes the trim taps at a step, and the push changes with the MOS corner. At 8 um the push was 0.04 mV at ss and 0.18 mV at ff, output-referred." 0.2
set children 32
set y 800
for {set level 0} {$level < 5} {incr level} {
    set parents [expr {$children / 2}]
    if {$level == 4} {
        set zero HI4
        set one LO4
    } else {
        set zero LO$level
        set one HI$level
    }
    text 0 [expr {$y - 60}] "Level $level, bit $level, $children switches" 0.2
    for {set j 0} {$j < $parents} {incr j} {
        if {$level == 0} {
            set even t\[[expr {2 * $j}]\]
            set odd t\[[expr {2 * $j + 1}]\]
        } else {
            set even s[expr {$level - 1}]\[[expr {2 * $j}]\]
            set odd s[expr {$level - 1}]\[[expr {2 * $j + 1}]\]
        }
        if {$level == 4} {
            set parent TAP
        } else {
            set parent s$level\[$j\]
        }
        set x [expr {100 + 400 * $j}]
        mos Msel${level}_[expr {2 * $j}] nfet_01v8 $x $y $parent $zero $even GND 0.15 $switch_width $switch_fingers
        mos Msel${level}_[expr {2 * $j + 1}] nfet_01v8 [expr {$x + 200}] $y $parent $one $odd GND 0.15 $switch_width $switch_fingers
    }
    set children $parents
    incr y 200
}

# Draw the lower resistor
text 0 1900 "Lower resistor, 76 units" 0.3
resistor Rbottom\[75:0\] 100 1980 TAP,b\[74:0\] b\[74:0\],GND [join [dict get $body bottom] ,] $unit_length
text 140 1970 "76 units, a few over VOUT wells near the tap"

# Draw the compensation
text 0 2100 "Compensation. The capacitance from TAP to VOUT over the total is Rbottom / (Rtop + Rbottom) at every code, so the tap follows VOUT at once. The 5.8 pF stands above the poly capacitance spread along the string, and the kickback of the comparator lands on it." 0.3
text 0 2130 "No plain filter sits on the tap." 0.3
mim Ctop 100 2210 VOUT TAP $top_side
text 140 2200 "1.82 pF, with 15 bank units on VOUT at code 0"
mim Cbottom 400 2210 TAP GND $bottom_side
text 440 2200 "3.64 pF, with the bank, the spares, the comparator gates and wiring"

# Draw the capacitor bank
# Bit k of u moves 2^k units from the VOUT side to the GND side. The units
# hang from the level-shifter outputs, which sit on VOUT or GND.
text 700 2150 "Capacitor bank. Each code moves the ratio by 76 / 228.5^2 of the total, 8.5 fF, so bit k of u hangs 2^k units of 8.5 fF from TAP to the level-shifter output that is low when the bit is set. Without it, code 15 gave 0.6 mV at 100 ns." 0.2
text 700 2170 "The 14 spare units on GND put twice as many units on GND as on VOUT at code 0, so the small units, whose edges move with the corner more than the large plates, keep the ratio there." 0.2
set x 700
for {set bit 0} {$bit < 5} {incr bit} {
    set count [expr {1 << $bit}]
    if {$bit == 4} {
        set net HI4
    } else {
        set net LO$bit
    }
    if {$count == 1} {
        set name Cbank0
    } else {
        set name Cbank$bit\[[expr {$count - 1}]:0\]
    }
    mim $name $x 2210 TAP $net $bank_side
    incr x 200
}
mim Cspare\[[expr {$spare_count - 1}]:0\] $x 2210 TAP GND $bank_side
text [expr {$x + 40}] 2200 "Spare units"

# Draw the level shifters
# Each bit has an input inverter on VIN and a cross-coupled pair on VOUT.
# HIk is high with TRIMk, LOk is its complement.
text 0 2350 "Level shifters, VIN to VOUT. Static and cross-coupled, so they draw no current once set." 0.3
text 60 2410 "Input inverters, minimum size"
text 360 2410 "Long 1 um PMOS lose to the 1 um NMOS at 1.1 V input"
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {900 * $bit}]
    mos Minvp$bit pfet_01v8 $x 2430 VIN TRIM$bit TRIMB$bit VIN 0.15 1 1
    mos Minvn$bit nfet_01v8 $x 2550 TRIMB$bit TRIM$bit GND GND 0.15 1 1
    mos Mlsp${bit}a pfet_01v8 [expr {$x + 300}] 2430 VOUT HI$bit LO$bit VOUT 1 1 1
    mos Mlsp${bit}b pfet_01v8 [expr {$x + 600}] 2430 VOUT LO$bit HI$bit VOUT 1 1 1
    mos Mlsn${bit}a nfet_01v8 [expr {$x + 300}] 2550 LO$bit TRIM$bit GND GND 0.15 1 1
    mos Mlsn${bit}b nfet_01v8 [expr {$x + 600}] 2550 HI$bit TRIMB$bit GND GND 0.15 1 1
}

# Draw the wire loads
text 0 2700 "Wire loads, estimated" 0.3
emit "C {devices/capa.sym} 100 2780 0 0 {name=Cwire1 m=1 value=10f footprint=1206 device=\"ceramic capacitor\"}"
label 100 2750 TAP
label 100 2810 GND
text 140 2770 "Tap route to the comparator"

# Write the schematic
write_schematic mosdub_divider
