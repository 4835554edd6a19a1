# Yosys JSON netlist reader

# Shared by the netlist writers. Each sets yosys::tool to its own name for
# its messages before it calls these.

package require json

namespace eval yosys {
    variable tool yosys_json
    namespace export fail read_file
}

# Stop with a message
proc yosys::fail {message} {
    variable tool
    puts stderr "$tool: $message"
    exit 1
}

# Read a whole file
proc yosys::read_file {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read one module of a design
proc yosys::read_module {path top} {
    variable tool
    puts "$tool: reading $path"
    set design [json::json2dict [read_file $path]]
    if {![dict exists $design modules $top]} {
        fail "no module $top in $path"
    }
    return [dict get $design modules $top]
}

# Check the port order given against the module's ports
proc yosys::check_ports {module ports} {
    set module_ports [dict keys [dict get $module ports]]
    if {$ports eq ""} {
        fail "give the port order with -ports"
    }
    if {[lsort $ports] ne [lsort $module_ports]} {
        fail "port list {$ports} does not match module ports {$module_ports}"
    }
}

# Name every bit of the module
# A port's name wins, then a public net name, then the bit number. zero and
# one name the constant bits.
proc yosys::bit_names {module zero one} {
    set names [dict create 0 $zero 1 $one]
    dict for {name net} [dict get $module netnames] {
        set bits [dict get $net bits]
        set index 0
        foreach bit $bits {
            if {[dict get $net hide_name]} {
                set legal n$bit
            } elseif {[llength $bits] > 1} {
                set legal [regsub -all {[^A-Za-z0-9_]} $name _]_$index
            } else {
                set legal [regsub -all {[^A-Za-z0-9_]} $name _]
            }
            if {![dict exists $names $bit] || ![dict get $net hide_name]} {
                dict set names $bit $legal
            }
            incr index
        }
    }
    dict for {name port} [dict get $module ports] {
        dict set names [lindex [dict get $port bits] 0] $name
    }
    return $names
}

# Read the options of a writer
# defaults maps each option to its default value.
proc yosys::options {defaults arguments} {
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            fail "unknown option $key (options: [dict keys $defaults])"
        }
        dict set defaults $key $value
    }
    return $defaults
}
