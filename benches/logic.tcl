# mosdub logic bench

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build logic]}]
file mkdir $folder
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]

# Say what the bench is doing
proc say {text} {
    puts stderr "logic.tcl: $text"
}

# Compile and run one testbench
# Returns the name = value lines that it prints. A failed compile or run,
# or a missing figure, fails the bench.
proc simulate {name sources defines figures} {
    global folder
    set image [file join $folder $name.vvp]
    say "compiling $name"
    if {[catch {exec iverilog -g2012 {*}$defines -o $image {*}$sources 2>@1} message]} {
        error "logic: iverilog failed on $name ($message)"
    }
    say "running $name"
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "logic: $name failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set values [dict create]
    foreach figure $figures {
        if {![regexp -line "^$figure = (\\d+)\$" $text -> value]} {
            error "logic: $name printed no $figure, see $log"
        }
        dict set values $figure $value
    }
    return $values
}

# Run the control logic in the loop of the model
set bench [simulate logic_bench [list [file join $root benches logic_bench.sv] \
    [file join $root model mosdub.sv] [file join $root rtl mosdub_ctrl.sv]] {} \
    {errors flips_checked decisions_checked}]

# Run the reset test on the RTL and on the synthesised netlist
# The netlist is the one that every whole-regulator run simulates as kit
# cells. Its flops without a reset start unknown in the kit's models.
set rtl [simulate logic_reset_rtl [list [file join $root benches logic_reset.sv] \
    [file join $root rtl mosdub_ctrl.sv]] {} unknown_outputs]
set netlist [file join $root build ctrl mosdub_ctrl.v]
if {![file readable $netlist]} {
    error "logic: no synthesised netlist at $netlist, run make first"
}
set gates [simulate logic_reset_gates [list [file join $root benches logic_reset.sv] $netlist \
    [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]] \
    {-DFUNCTIONAL -DUNIT_DELAY=#0} unknown_outputs]

# Print the figures
puts "errors = [dict get $bench errors]"
puts "flips_checked = [dict get $bench flips_checked]"
puts "decisions_checked = [dict get $bench decisions_checked]"
puts "unknown_outputs = [expr {[dict get $rtl unknown_outputs] + [dict get $gates unknown_outputs]}]"
puts "unknown_outputs_rtl = [dict get $rtl unknown_outputs]"
puts "unknown_outputs_gates = [dict get $gates unknown_outputs]"
