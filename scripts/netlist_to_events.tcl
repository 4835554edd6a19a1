# Gate-level logic as XSPICE event cells

# Yosys writes the mapped design as JSON. This script writes the same cells
# as ngspice XSPICE digital primitives, so that a long regulation run
# simulates the logic by events instead of by its 247 transistors. Inputs
# pass through adc_bridge at half the supply and load their nets with the
# kit's pin capacitance from the typical Liberty. Each output leaves through
# a buffer with its own rise and fall delays and a dac_bridge ramp. The
# subcircuit takes its supply, delays and ramps as parameters, because a
# bridge cannot follow a supply node, and benches/ctrl_timing.tcl gives them
# from the transistor runs.

source [file join [file dirname [info script]] yosys_json.tcl]
set yosys::tool netlist_to_events
namespace import yosys::fail yosys::read_file

# Read the input pin capacitance of every kit cell
proc pin_capacitances {path} {
    set capacitances [dict create]
    set cell ""
    set pin ""
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^\s*capacitance\s*:\s*([0-9.eE+-]+)\s*;} $line -> value]} {
            dict set capacitances $cell $pin [expr {$value * 1e-12}]
            set pin ""
        }
    }
    return $capacitances
}

# Read a dictionary entry with a default
proc lookup {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Read the options
set options [dict create -json build/ctrl/mosdub_ctrl.json -output build/ctrl/mosdub_ctrl_events.spice \
    -top mosdub_ctrl -name mosdub_ctrl_events -ports "" \
    -liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib]
set options [yosys::options $options $argv]
dict with options {}

# Read the design and the kit
set module [yosys::read_module ${-json} ${-top}]
set names [yosys::bit_names $module zero one]
set capacitances [pin_capacitances ${-liberty}]

# Check the port order
yosys::check_ports $module ${-ports}

# Sort the ports by direction
set inputs {}
set outputs {}
foreach port ${-ports} {
    switch -- [dict get $module ports $port direction] {
        input {lappend inputs $port}
        output {lappend outputs $port}
        default {fail "port $port is neither input nor output"}
    }
}

# Name a bit in the event domain
# Ports carry the analog net, so their event nets take a suffix.
proc event_net {bit} {
    global names inputs outputs
    set name [dict get $names $bit]
    if {$name in $inputs || $name in $outputs} {
        return ${name}_event
    }
    return $name
}

# Map every cell to primitives
# Each entry gives the primitive lines of one cell. A and B style pins come
# from the cell's connections, and internal nets take the instance's name.
set lines {}
set serial 0
set loads [dict create]
set count [dict create]
set constants [dict create]
foreach instance [lsort -dictionary [dict keys [dict get $module cells]]] {
    set cell [dict get $module cells $instance]
    set type [dict get $cell type]
    set short [string map {sky130_fd_sc_hd__ {}} $type]
    set tag a[incr serial]_$short
    dict incr count $type
    set pin [dict create]
    dict for {name bits} [dict get $cell connections] {
        set bit [lindex $bits 0]
        if {$bit in {0 1}} {
            dict set constants $bit 1
        }
        dict set pin $name [event_net $bit]
        set net [dict get $names $bit]
        if {$net in $inputs && $name ni {Q Q_N X Y}} {
            if {![dict exists $capacitances $type $name]} {
                fail "no capacitance for pin $name of $type in ${-liberty}"
            }
            dict set loads $net [expr {[lookup $loads $net 0] + [dict get $capacitances $type $name]}]
        }
    }
    set y [lookup $pin Y [lookup $pin X ""]]
    switch -glob -- $short {
        inv_* - clkinv_* {
            lappend lines "${tag} [dict get $pin A] $y gate"
        }
        buf_* - clkbuf_* {
            lappend lines "${tag} [dict get $pin A] $y buffer"
        }
        nand2_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B]\] $y nand"
        }
        nand3_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B] [dict get $pin C]\] $y nand"
        }
        nand4_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B] [dict get $pin C] [dict get $pin D]\] $y nand"
        }
        nor2_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B]\] $y nor"
        }
        and2_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B]\] $y and"
        }
        or2_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B]\] $y or"
        }
        xor2_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B]\] $y xor"
        }
        xnor2_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B]\] $y xnor"
        }
        a21oi_* {
            lappend lines "${tag}_and \[[dict get $pin A1] [dict get $pin A2]\] ${tag}_product and"
            lappend lines "${tag} \[${tag}_product [dict get $pin B1]\] $y nor"
        }
        a21boi_* {
            lappend lines "${tag}_and \[[dict get $pin A1] [dict get $pin A2]\] ${tag}_product and"
            lappend lines "${tag}_not [dict get $pin B1_N] ${tag}_b1 gate"
            lappend lines "${tag} \[${tag}_product ${tag}_b1\] $y nor"
        }
        and3_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B] [dict get $pin C]\] $y and"
        }
        or3_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B] [dict get $pin C]\] $y or"
        }
        nor3_* {
            lappend lines "${tag} \[[dict get $pin A] [dict get $pin B] [dict get $pin C]\] $y nor"
        }
        a21o_* {
            lappend lines "${tag}_and \[[dict get $pin A1] [dict get $pin A2]\] ${tag}_product and"
            lappend lines "${tag} \[${tag}_product [dict get $pin B1]\] $y or"
        }
        o21ai_* {
            lappend lines "${tag}_or \[[dict get $pin A1] [dict get $pin A2]\] ${tag}_sum or"
            lappend lines "${tag} \[${tag}_sum [dict get $pin B1]\] $y nand"
        }
        mux2_* - mux2i_* {
            lappend lines "${tag}_not [dict get $pin S] ${tag}_select gate"
            lappend lines "${tag}_zero \[[dict get $pin A0] ${tag}_select\] ${tag}_low and"
            lappend lines "${tag}_one \[[dict get $pin A1] [dict get $pin S]\] ${tag}_high and"
            lappend lines "${tag} \[${tag}_low ${tag}_high\] $y [expr {[string match mux2i_* $short] ? "nor" : "or"}]"
        }
        dfxtp_* {
            lappend lines "${tag} [dict get $pin D] [dict get $pin CLK] null null [dict get $pin Q] null flop"
        }
        dfrtp_* {
            lappend lines "${tag}_reset [dict get $pin RESET_B] ${tag}_clear gate"
            lappend lines "${tag} [dict get $pin D] [dict get $pin CLK] null ${tag}_clear [dict get $pin Q] null flop"
        }
        default {
            fail "cell $type of $instance has no event model"
        }
    }
}

# Expand the short model names
set models {gate d_inverter buffer d_buffer nand d_nand nor d_nor and d_and or d_or xor d_xor xnor d_xnor flop d_dff}
set body {}
foreach line $lines {
    regexp {^(.*) (\S+)$} $line -> connections model
    if {![dict exists $models $model]} {
        fail "no primitive for $model"
    }
    lappend body "$connections ${model}_event"
}

# Write the netlist
set text "* ${-top} as XSPICE event cells\n"
append text "* Generated by scripts/netlist_to_events.tcl from the Yosys JSON netlist. Do not edit by hand.\n"
dict for {type number} $count {
    append text "*   $type $number\n"
}
set parameters {vdd=1.2 delay=10p}
foreach port $outputs {
    lappend parameters rise_delay_$port=1n fall_delay_$port=1n rise_$port=1n fall_$port=1n
}
append text "\n.subckt ${-name} [join ${-ports}] VPWR VGND [join $parameters]\n"

# Gate delays stay short
# A combinational delay only moves when a flop input settles, well inside
# the 100 ns between TICKD edges, so the gates take 10 ps.
append text "\n* Primitives\n"
foreach {model primitive} $models {
    if {$primitive eq "d_dff"} {
        append text ".model ${model}_event d_dff(clk_delay={delay} set_delay={delay} reset_delay={delay} ic=0)\n"
    } else {
        append text ".model ${model}_event ${primitive}(rise_delay=10p fall_delay=10p)\n"
    }
}
foreach port $outputs {
    append text ".model delay_${port} d_buffer(rise_delay={rise_delay_$port} fall_delay={fall_delay_$port})\n"
}
append text ".model input_bridge adc_bridge(in_low={0.5*vdd-1m} in_high={0.5*vdd+1m} rise_delay=1p fall_delay=1p)\n"
foreach port $outputs {
    append text ".model bridge_$port dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise={rise_$port} t_fall={fall_$port})\n"
}
append text ".model one_event d_pullup\n.model zero_event d_pulldown\n"

append text "\n* Inputs\n"
append text "ainputs \[[join $inputs]\] \[[join [lmap port $inputs {set port ${port}_event}]]\] input_bridge\n"
foreach port $inputs {
    set load [lookup $loads $port 0]
    if {$load > 0} {
        append text [format "cpin_%s %s VGND %.4gf\n" $port $port [expr {$load * 1e15}]]
    }
}
if {[dict exists $constants 1]} {
    append text "aone one one_event\n"
}
if {[dict exists $constants 0]} {
    append text "azero zero zero_event\n"
}

append text "\n* Cells\n"
append text [join $body \n] "\n"

append text "\n* Outputs\n"
foreach port $outputs {
    append text "adelay_$port ${port}_event ${port}_late delay_$port\n"
    append text "aoutput_$port \[${port}_late\] \[$port\] bridge_$port\n"
}
append text ".ends ${-name}\n"

set channel [open ${-output} w]
puts -nonewline $channel $text
close $channel
puts "netlist_to_events: [dict size [dict get $module cells]] cells written to ${-output}"
