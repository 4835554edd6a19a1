# Gate-level Verilog to SPICE

# The input is a flat netlist as written by Yosys write_verilog -noattr.
# VPWR and VGND are appended to the subcircuit ports, and every cell body
# (VNB, VPB) goes to its rail.

namespace eval netlist_to_spice {
    variable supply_pins {VPWR VPWR VPB VPWR VGND VGND VNB VGND}
    variable output_pins {Q Q_N Y X HI LO COUT SUM GCLK}
}

# Report and stop
proc netlist_to_spice::fail {message} {
    return -code error -errorcode NETLIST_TO_SPICE "netlist_to_spice: $message"
}

# Read a whole file
proc netlist_to_spice::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Collect subcircuit pin orders
proc netlist_to_spice::read_library {path} {
    set text [read_text $path]
    regsub -all {\n\+} $text { } text
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name pins]} {
            set ports {}
            foreach pin $pins {
                if {[string first = $pin] >= 0} break
                lappend ports $pin
            }
            dict set cells $name $ports
        }
    }
    if {[dict size $cells] == 0} {
        fail "no .subckt found in $path"
    }
    return $cells
}

# Split Verilog into tokens
proc netlist_to_spice::tokenize {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    regsub -all {\(\*.*?\*\)} $text { } text
    set tokens {}
    set length [string length $text]
    set i 0
    while {$i < $length} {
        set c [string index $text $i]
        if {[string is space $c]} {
            incr i
            continue
        }
        if {$c eq "\\"} {
            # Keep escaped names whole up to their terminating space
            regexp -start $i {\\\S+} $text token
            lappend tokens [list name [string range $token 1 end]]
            incr i [string length $token]
            continue
        }
        if {[regexp {\A[0-9]*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+} [string range $text $i end] token]} {
            lappend tokens [list const $token]
            incr i [string length $token]
            continue
        }
        if {[regexp {\A[A-Za-z_][A-Za-z0-9_$]*} [string range $text $i end] token]} {
            lappend tokens [list name $token]
            incr i [string length $token]
            continue
        }
        if {[regexp {\A[0-9]+} [string range $text $i end] token]} {
            lappend tokens [list number $token]
            incr i [string length $token]
            continue
        }
        if {[string first $c "();,.=\[\]:\{\}"] >= 0} {
            lappend tokens [list punct $c]
            incr i
            continue
        }
        fail "unexpected character '$c' near: [string range $text $i [expr {$i + 40}]]"
    }
    return $tokens
}

# Token cursor
proc netlist_to_spice::peek {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        return {end {}}
    }
    return [lindex $tokens $position]
}

proc netlist_to_spice::next {} {
    variable position
    set token [peek]
    incr position
    return $token
}

proc netlist_to_spice::expect {value} {
    set token [next]
    if {[lindex $token 1] ne $value} {
        fail "expected '$value' but found '[lindex $token 1]'"
    }
}

proc netlist_to_spice::expect_name {} {
    set token [next]
    if {[lindex $token 0] ne "name"} {
        fail "expected a name but found '[lindex $token 1]'"
    }
    return [lindex $token 1]
}

proc netlist_to_spice::expect_number {} {
    set token [next]
    if {[lindex $token 0] ne "number"} {
        fail "expected a number but found '[lindex $token 1]'"
    }
    return [scan [lindex $token 1] %d]
}

# Parse a constant into bits, most significant first
proc netlist_to_spice::constant_bits {literal} {
    if {![regexp {^([0-9]*)'[sS]?([bBhHdDoO])([0-9a-fA-FxXzZ_]+)$} $literal -> width base digits]} {
        fail "cannot parse constant $literal"
    }
    set digits [string map {_ ""} $digits]
    if {[regexp {[xXzZ]} $digits]} {
        fail "undefined constant $literal"
    }
    switch -- [string tolower $base] {
        b {set value [expr "0b$digits"]}
        o {set value [expr "0o$digits"]}
        h {set value [expr "0x$digits"]}
        d {set value [scan $digits %d]}
    }
    if {$width eq ""} {
        set width 32
    }
    set bits {}
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        lappend bits [expr {($value >> $i) & 1 ? "1'b1" : "1'b0"}]
    }
    return $bits
}

# Expand a net reference into bit names
proc netlist_to_spice::bit_names {name {msb ""} {lsb ""}} {
    variable widths
    if {![dict exists $widths $name]} {
        fail "undeclared net $name"
    }
    lassign [dict get $widths $name] declared_msb declared_lsb
    if {$declared_msb eq ""} {
        if {$msb ne ""} {
            fail "bit select on scalar net $name"
        }
        return [list $name]
    }
    if {$msb eq ""} {
        set msb $declared_msb
        set lsb $declared_lsb
    }
    set low [expr {min($declared_msb, $declared_lsb)}]
    set high [expr {max($declared_msb, $declared_lsb)}]
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set i $msb} {1} {incr i $step} {
        if {$i < $low || $i > $high} {
            fail "index $i out of range for net $name"
        }
        lappend bits "$name\[$i\]"
        if {$i == $lsb} break
    }
    return $bits
}

# Parse an expression into bit names
proc netlist_to_spice::parse_expression {} {
    set token [next]
    lassign $token kind value
    if {$kind eq "const"} {
        return [constant_bits $value]
    }
    if {$kind eq "punct" && $value eq "\{"} {
        set bits {}
        while {1} {
            lappend bits {*}[parse_expression]
            set separator [lindex [next] 1]
            if {$separator eq "\}"} break
            if {$separator ne ","} {
                fail "expected ',' or '\}' in concatenation but found '$separator'"
            }
        }
        return $bits
    }
    if {$kind ne "name"} {
        fail "unexpected '$value' in an expression"
    }
    if {[lindex [peek] 1] eq "\["} {
        next
        set msb [expect_number]
        set lsb $msb
        if {[lindex [peek] 1] eq ":"} {
            next
            set lsb [expect_number]
        }
        expect "\]"
        return [bit_names $value $msb $lsb]
    }
    return [bit_names $value]
}

# Parse a declaration list
proc netlist_to_spice::parse_declaration {direction} {
    variable widths
    variable directions
    set msb ""
    set lsb ""
    if {[lindex [peek] 1] eq "\["} {
        next
        set msb [expect_number]
        expect ":"
        set lsb [expect_number]
        expect "\]"
    }
    while {1} {
        set name [expect_name]
        dict set widths $name [list $msb $lsb]
        if {$direction ne "wire"} {
            dict set directions $name $direction
        }
        set separator [lindex [next] 1]
        if {$separator eq ";"} break
        if {$separator ne ","} {
            fail "expected ',' or ';' after $name but found '$separator'"
        }
    }
}

# Parse a cell instance
proc netlist_to_spice::parse_instance {cell} {
    variable instances
    set instance [expect_name]
    expect "("
    set connections [dict create]
    if {[lindex [peek] 1] ne ")"} {
        while {1} {
            expect "."
            set pin [expect_name]
            expect "("
            if {[lindex [peek] 1] eq ")"} {
                set bits {}
            } else {
                set bits [parse_expression]
            }
            expect ")"
            if {[dict exists $connections $pin]} {
                fail "pin $pin connected twice on instance $instance"
            }
            dict set connections $pin $bits
            set separator [lindex [next] 1]
            if {$separator eq ")"} break
            if {$separator ne ","} {
                fail "expected ',' or ')' in instance $instance but found '$separator'"
            }
        }
    } else {
        next
    }
    expect ";"
    lappend instances [list $cell $instance $connections]
}

# Parse one flat module
proc netlist_to_spice::parse_module {text top} {
    variable tokens [tokenize $text]
    variable position 0
    variable widths [dict create]
    variable directions [dict create]
    variable instances {}
    variable assigns {}
    variable header_ports {}
    set found 0
    while {[lindex [peek] 0] ne "end"} {
        set keyword [expect_name]
        if {$keyword ne "module"} {
            fail "expected 'module' but found '$keyword'"
        }
        set name [expect_name]
        if {$found} {
            fail "more than one module, the netlist must be flat"
        }
        if {$name ne $top} {
            fail "module $name found, expected $top"
        }
        set found 1
        expect "("
        if {[lindex [peek] 1] ne ")"} {
            while {1} {
                lappend header_ports [expect_name]
                set separator [lindex [next] 1]
                if {$separator eq ")"} break
                if {$separator ne ","} {
                    fail "expected ',' or ')' in the port list but found '$separator'"
                }
            }
        } else {
            next
        }
        expect ";"
        while {1} {
            set token [next]
            lassign $token kind word
            if {$kind ne "name"} {
                fail "unexpected '$word' in module $name"
            }
            switch -- $word {
                endmodule {
                    break
                }
                input - output - inout {
                    parse_declaration $word
                }
                wire {
                    parse_declaration wire
                }
                assign {
                    set left [parse_expression]
                    expect "="
                    set right [parse_expression]
                    expect ";"
                    if {[llength $left] != [llength $right]} {
                        fail "assign width mismatch: [llength $left] bits from [llength $right]"
                    }
                    foreach l $left r $right {
                        lappend assigns [list $l $r]
                    }
                }
                reg - supply0 - supply1 - tri - parameter - localparam - always - initial - generate {
                    fail "'$word' is not supported in a gate-level netlist"
                }
                default {
                    parse_instance $word
                }
            }
        }
    }
    if {!$found} {
        fail "module $top not found"
    }
}

# Union-find over bit nets
proc netlist_to_spice::find {net} {
    variable parent
    while {[dict exists $parent $net] && [dict get $parent $net] ne $net} {
        set net [dict get $parent $net]
    }
    return $net
}

proc netlist_to_spice::rank {net} {
    variable port_bits
    if {$net in {1'b0 1'b1}} {
        return 2
    }
    if {[dict exists $port_bits $net]} {
        return 1
    }
    return 0
}

proc netlist_to_spice::join_nets {a b} {
    variable parent
    set a [find $a]
    set b [find $b]
    if {$a eq $b} {
        return
    }
    set rank_a [rank $a]
    set rank_b [rank $b]
    if {$rank_a > 0 && $rank_b > 0} {
        fail "assign joins $a and $b, which SPICE cannot merge without a device"
    }
    if {$rank_b > $rank_a} {
        dict set parent $a $b
    } else {
        dict set parent $b $a
    }
}

# Make a name legal for SPICE
proc netlist_to_spice::legal_name {name} {
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# Build the SPICE text
proc netlist_to_spice::convert {options} {
    variable supply_pins
    variable output_pins
    variable widths
    variable directions
    variable instances
    variable assigns
    variable header_ports
    variable parent [dict create]
    variable port_bits [dict create]

    set verilog [dict get $options verilog]
    set library [dict get $options library]
    set top [dict get $options top]

    set cells [read_library $library]
    parse_module [read_text $verilog] $top

    # Order the ports
    set ports [dict get $options ports]
    if {$ports eq ""} {
        set ports $header_ports
    }
    if {[lsort $ports] ne [lsort $header_ports]} {
        fail "port list {$ports} does not match module ports {$header_ports}"
    }
    set port_nodes {}
    foreach port $ports {
        if {![dict exists $directions $port]} {
            fail "port $port has no direction"
        }
        foreach bit [bit_names $port] {
            dict set port_bits $bit 1
            lappend port_nodes $bit
        }
    }

    # Resolve assign statements
    foreach pair $assigns {
        join_nets {*}$pair
    }

    # Name every node
    set node_names [dict create 1'b0 VGND 1'b1 VPWR]
    set taken [dict create vgnd 1 vpwr 1]
    foreach bit $port_nodes {
        set node [legal_name $bit]
        if {[dict exists $taken [string tolower $node]]} {
            fail "port $bit clashes with another node as $node"
        }
        dict set taken [string tolower $node] 1
        dict set node_names $bit $node
    }
    set unconnected 0
    set lines {}
    set used [dict create]
    set instance_names [dict create]
    foreach entry $instances {
        lassign $entry cell instance connections
        if {![dict exists $cells $cell]} {
            fail "cell $cell (instance $instance) is not in $library"
        }
        dict incr used $cell
        set element X[legal_name $instance]
        if {[dict exists $instance_names [string tolower $element]]} {
            fail "instance $instance clashes with another as $element"
        }
        dict set instance_names [string tolower $element] 1
        set pins [dict get $cells $cell]
        foreach pin [dict keys $connections] {
            if {$pin ni $pins} {
                fail "cell $cell has no pin $pin (instance $instance)"
            }
        }
        set nodes {}
        foreach pin $pins {
            if {[dict exists $supply_pins $pin]} {
                lappend nodes [dict get $supply_pins $pin]
                continue
            }
            set bits {}
            if {[dict exists $connections $pin]} {
                set bits [dict get $connections $pin]
            }
            if {[llength $bits] == 0} {
                if {$pin ni $output_pins} {
                    fail "input $pin of instance $instance ($cell) is unconnected"
                }
                lappend nodes unconnected_[incr unconnected]
                continue
            }
            if {[llength $bits] != 1} {
                fail "pin $pin of instance $instance takes [llength $bits] bits"
            }
            set net [find [lindex $bits 0]]
            if {![dict exists $node_names $net]} {
                set base [legal_name $net]
                set node $base
                set suffix 0
                while {[dict exists $taken [string tolower $node]]} {
                    set node ${base}_[incr suffix]
                }
                dict set taken [string tolower $node] 1
                dict set node_names $net $node
            }
            lappend nodes [dict get $node_names $net]
        }
        lappend lines "$element [join $nodes] $cell"
    }

    # Check every output port is driven
    foreach bit $port_nodes {
        if {[dict get $directions [regsub {\[[0-9]+\]$} $bit ""]] ne "output"} continue
        set net [find $bit]
        if {$net in {1'b0 1'b1}} {
            fail "output $bit is tied to a constant, which SPICE cannot merge with a rail"
        }
        if {$net ne $bit} {
            fail "output $bit resolves to $net"
        }
    }

    # Assemble the file
    set text "* $top gate-level netlist\n"
    append text "* Generated by scripts/netlist_to_spice.tcl from [file tail $verilog]. Do not edit by hand.\n"
    append text "* Needs the sky130_fd_sc_hd SPICE library, included separately.\n"
    append text "* Cells used:\n"
    foreach cell [lsort [dict keys $used]] {
        append text "*   $cell [dict get $used $cell]\n"
    }
    append text "\n.subckt $top [join [lmap bit $port_nodes {dict get $node_names $bit}]] VPWR VGND\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $top\n"
    return [list $text $used [llength $lines]]
}

# Parse the command line
proc netlist_to_spice::main {arguments} {
    set options [dict create \
        verilog build/ctrl/mosdub_ctrl.v \
        library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice \
        output build/ctrl/mosdub_ctrl.spice \
        top mosdub_ctrl \
        ports ""]
    if {[llength $arguments] % 2} {
        fail "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        set key [string trimleft $key -]
        if {![dict exists $options $key]} {
            fail "unknown option -$key (options: -verilog -library -output -top -ports)"
        }
        dict set options $key $value
    }

    puts "netlist_to_spice: reading [dict get $options verilog]"
    lassign [convert $options] text used count
    puts "netlist_to_spice: $count instances of [dict size $used] cell types"

    # Write through a temporary file so that a failure leaves no partial output
    set output [dict get $options output]
    set temporary $output.tmp[pid]
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $output
    puts "netlist_to_spice: wrote $output"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    if {[catch {netlist_to_spice::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
