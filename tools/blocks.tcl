# mosdub model block runs

namespace eval blocks {}

# Read the element lines of a subcircuit
# Continuation lines are joined and comments dropped. A missing subcircuit
# is an error, because a model without its block would use stale values.
proc blocks::subckt_lines {text name} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set found 0
    set lines {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set found 1
            continue
        }
        if {$inside && $first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} {
            lappend lines $words
        }
    }
    if {!$found} {
        error "blocks: no subcircuit $name in the netlist"
    }
    if {$inside} {
        error "blocks: subcircuit $name has no .ends"
    }
    return $lines
}

# Split an element into its name, nets, model and parameters
# Only X (kit devices) and C elements occur in the extracted pump. Anything
# else is an error, so that a new kind of element is never dropped.
proc blocks::element {words} {
    set name [lindex $words 0]
    switch -nocase -- [string index $name 0] {
        x {
            set parameters [lsearch -all -inline -glob [lrange $words 1 end] *=*]
            set positional [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[llength $positional] < 3} {
                error "blocks: element $name has too few nets"
            }
            return [dict create name $name nets [lrange $positional 0 end-1] \
                model [lindex $positional end] parameters $parameters]
        }
        c {
            if {[llength $words] < 4} {
                error "blocks: capacitor $name has no value"
            }
            return [dict create name $name nets [lrange $words 1 2] \
                model "" parameters [lrange $words 3 end]]
        }
        default {
            error "blocks: element $name of an unknown kind"
        }
    }
}

# Read every element of a subcircuit
proc blocks::elements {text name} {
    return [lmap words [subckt_lines $text $name] {element $words}]
}

# Find the switches between a flying node and a rail
# kind is pfet or nfet. A switch has its drain and source on the node and
# the rail, in either order, and its gate on the partner node.
proc blocks::switches {elements kind node partner rail} {
    set found {}
    foreach item $elements {
        if {![string match -nocase "*${kind}*" [dict get $item model]]} continue
        lassign [string tolower [dict get $item nets]] drain gate source
        set ends [lsort [list $drain $source]]
        if {$ends eq [lsort [string tolower [list $node $rail]]]
                && $gate eq [string tolower $partner]} {
            lappend found $item
        }
    }
    if {![llength $found]} {
        error "blocks: no $kind between $node and $rail with its gate on $partner"
    }
    return $found
}

# Find every element with a net on a node
proc blocks::touching {elements node} {
    set found {}
    foreach item $elements {
        if {[string tolower $node] in [string tolower [dict get $item nets]]} {
            lappend found $item
        }
    }
    if {![llength $found]} {
        error "blocks: nothing touches $node"
    }
    return $found
}

# Write an element with its nets renamed
# nets maps lower-case net names to new ones. A net not in the map goes to
# other, and the element's name gets prefix so that copies stay apart.
proc blocks::line {item prefix nets other} {
    set renamed {}
    foreach net [dict get $item nets] {
        set key [string tolower $net]
        if {$key eq "gnd" || $key eq "0"} {
            lappend renamed 0
        } elseif {[dict exists $nets $key]} {
            lappend renamed [dict get $nets $key]
        } else {
            lappend renamed $other
        }
    }
    set name [dict get $item name]
    set words [list "[string index $name 0]${prefix}_$name" {*}$renamed]
    if {[dict get $item model] ne ""} {
        lappend words [dict get $item model]
    }
    return [join [concat $words [dict get $item parameters]]]
}

# Half the node swing of a full-load transfer
# At 150 uA a packet of about 37 pC moves a flying node by about 0.4 V.
set blocks::half_swing 0.2

# Deck lines for the resistance of one segment's switches
# Each switch is read at the middle of a full-load transfer, as a chord
# over half the swing. The output switch has its node half a swing above
# VOUT and its gate on a partner node half a swing below VIN, the middle of
# its recharge. The recharge switch has its node half a swing below VIN and
# its gate on a partner node half a swing above VOUT. The n-well of the
# output switch follows the node, the higher terminal.
proc blocks::resistance_lines {elements segment vin vout} {
    variable half_swing
    set node fly${segment}1
    set partner fly${segment}2
    set p p${segment}
    set n n${segment}
    set lines [list "* Switches of segment $segment at $vin V"]
    lappend lines "v${p}_out ${p}_out 0 $vout" "v${p}_node ${p}_node 0 [expr {$vout + $half_swing}]" \
        "v${p}_gate ${p}_gate 0 [expr {$vin - $half_swing}]"
    foreach item [switches $elements pfet $node $partner vout] {
        lappend lines [line $item $p [dict create $node ${p}_node $partner ${p}_gate vout ${p}_out] ${p}_node]
    }
    lappend lines "v${n}_in ${n}_in 0 $vin" "v${n}_node ${n}_node 0 [expr {$vin - $half_swing}]" \
        "v${n}_gate ${n}_gate 0 [expr {$vout + $half_swing}]"
    foreach item [switches $elements nfet $node $partner vin] {
        lappend lines [line $item $n [dict create $node ${n}_node $partner ${n}_gate vin ${n}_in] ${n}_in]
    }
    return $lines
}

# Control lines that print the switch resistances
proc blocks::resistance_control {segments} {
    variable half_swing
    set lines [list op]
    foreach segment $segments {
        lappend lines "let pmos_${segment}_ohm = $half_swing / abs(i(vp${segment}_node))" \
            "let nmos_${segment}_ohm = $half_swing / abs(i(vn${segment}_node))" \
            "echo \"pmos_${segment}_ohm = \$&pmos_${segment}_ohm\"" \
            "echo \"nmos_${segment}_ohm = \$&nmos_${segment}_ohm\""
    }
    return $lines
}

# Deck lines for the capacitances of one segment
# Every element on the flying node is copied with the node driven and the
# other nets held, so the current into the node's source gives its whole
# capacitance and that into the plate's source the flying capacitance. The
# same is done from the plate, whose whole capacitance less the flying
# capacitance is the bottom-plate parasitic.
proc blocks::capacitance_lines {elements segment vin vout} {
    set node fly${segment}1
    set partner fly${segment}2
    set plate plate${segment}1
    set t t${segment}
    set b b${segment}
    set lines [list "* Capacitances of segment $segment"]
    lappend lines "v${t}_node ${t}_node 0 dc $vin ac 1" "v${t}_plate ${t}_plate 0 0" \
        "v${t}_partner ${t}_partner 0 $vout" "v${t}_in ${t}_in 0 $vin" "v${t}_out ${t}_out 0 $vout"
    foreach item [touching $elements $node] {
        lappend lines [line $item $t [dict create $node ${t}_node $plate ${t}_plate $partner ${t}_partner \
            vin ${t}_in vout ${t}_out] ${t}_out]
    }
    lappend lines "v${b}_plate ${b}_plate 0 dc 0 ac 1" "v${b}_node ${b}_node 0 $vin" "v${b}_held ${b}_held 0 $vin"
    foreach item [touching $elements $plate] {
        lappend lines [line $item $b [dict create $plate ${b}_plate $node ${b}_node] ${b}_held]
    }
    return $lines
}

# Control lines that print the block figures
# The capacitances are read at 1 MHz, where every switch's resistance is
# negligible against the reactance of a few picofarads.
proc blocks::control_lines {segments} {
    set lines [resistance_control $segments]
    lappend lines "ac lin 1 1meg 1meg"
    foreach segment $segments {
        lappend lines \
            "let node_${segment}_f = abs(imag(i(vt${segment}_node))) / (2 * pi * 1meg)" \
            "let fly_${segment}_f = abs(imag(i(vt${segment}_plate))) / (2 * pi * 1meg)" \
            "let plate_${segment}_f = abs(imag(i(vb${segment}_plate))) / (2 * pi * 1meg)" \
            "let back_${segment}_f = abs(imag(i(vb${segment}_node))) / (2 * pi * 1meg)" \
            "echo \"node_${segment}_f = \$&node_${segment}_f\"" \
            "echo \"fly_${segment}_f = \$&fly_${segment}_f\"" \
            "echo \"plate_${segment}_f = \$&plate_${segment}_f\"" \
            "echo \"back_${segment}_f = \$&back_${segment}_f\""
    }
    return $lines
}

# Read name = value lines from a log
# Every name in names must appear with a plain decimal number, so NaN,
# Inf and the hexadecimal forms that Tcl reads as numbers fail.
proc blocks::read_values {text names} {
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^${name}\\s*=\\s*(\\S+)\\s*\$" $text -> value]
                || ![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "blocks: the log gives no number for $name"
        }
        dict set values $name $value
    }
    return $values
}

# Model parameters from the block figures
# The parasitic ratios are those of both segments together, weighted by
# their flying capacitance.
proc blocks::parameters {values} {
    set fly 0.0
    set top 0.0
    set bottom 0.0
    foreach segment {a b} {
        set flying [dict get $values fly_${segment}_f]
        if {$flying <= 0.0} {
            error "blocks: segment $segment has no flying capacitance"
        }
        set fly [expr {$fly + $flying}]
        set top [expr {$top + [dict get $values node_${segment}_f] - $flying}]
        set bottom [expr {$bottom + [dict get $values plate_${segment}_f] - [dict get $values back_${segment}_f]}]
    }
    return [dict create \
        PMOS_A_OHM [dict get $values pmos_a_ohm] NMOS_A_OHM [dict get $values nmos_a_ohm] \
        PMOS_B_OHM [dict get $values pmos_b_ohm] NMOS_B_OHM [dict get $values nmos_b_ohm] \
        FLY_A_F [dict get $values fly_a_f] FLY_B_F [dict get $values fly_b_f] \
        TOP_RATIO [expr {$top / $fly}] BOTTOM_RATIO [expr {$bottom / $fly}]]
}
