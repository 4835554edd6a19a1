# mosdub symbol tests

package require tcltest
namespace import tcltest::*
configure -verbose {start pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk /opt/pdk
if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
    set pdk $::env(PDK_ROOT)
}
set out [file join $root build symbol]
set netlist [file join $out mosdub_symbol.spice]

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Netlist the test schematic
# xschem finds the symbol through the user library path. It exits 1 with no
# netlist unless its home folder exists and undo is kept in memory.
puts "symbol.test: netlist tests/cases/mosdub_symbol.sch with xschem"
file mkdir [file join $::env(HOME) .xschem] $out
file delete $netlist
set ::env(XSCHEM_USER_LIBRARY_PATH) [file join $root xschem]
set status [catch {
    exec xschem -n -s -q -x --rcfile [file join $pdk sky130A libs.tech xschem xschemrc] \
        --tcl {set undo_type memory} -l [file join $out xschem.log] \
        -o $out [file join $root tests cases mosdub_symbol.sch] 2>@1
} message]
if {$status} {
    puts "symbol.test: xschem failed, see build/symbol/xschem.log: $message"
}

# Read the subcircuit's ports
proc subckt_ports {} {
    set text [slurp [file join $::root spice mosdub.spice]]
    if {![regexp -line -nocase {^\.subckt\s+mosdub\s+(.*)$} $text -> ports]} {
        error "symbol.test: no .subckt mosdub line in spice/mosdub.spice"
    }
    return [string toupper [string trim $ports]]
}

# Find the instances of mosdub
proc instances {} {
    set result {}
    foreach line [split [slurp $::netlist] \n] {
        if {[regexp -nocase {^x\S*\s.*\smosdub\s*$} $line]} {
            lappend result $line
        }
    }
    return $result
}

test netlisted {xschem netlists the test schematic without an error} -body {
    list $status [file exists $netlist]
} -result {0 1}

test one-instance {the netlist holds one instance of mosdub} -body {
    llength [instances]
} -result 1

test port-order {the instance names the ports in the subcircuit's order} -body {
    set line [lindex [instances] 0]
    set nets [string toupper [lrange $line 1 end-1]]
    puts "symbol.test: instance  $line"
    puts "symbol.test: subcircuit [subckt_ports]"
    expr {$nets eq [subckt_ports]}
} -result 1

test twelve-pins {the instance has the twelve pins of the port table} -body {
    llength [lrange [lindex [instances] 0] 1 end-1]
} -result 12

test no-empty-subckt {the symbol writes no subcircuit of its own} -body {
    regexp -line -nocase {^\.subckt\s+mosdub\M} [slurp $netlist]
} -result 0

# Report
set failed $tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
