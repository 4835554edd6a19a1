# mosdub model bench

source [file join [file dirname [info script]] bench.tcl]
source [file join $bench::root tools blocks.tcl]
source [file join $bench::root tools model.tcl]

set vdd [bench::setting VDD]
set folder [bench::setting DIR]
set output_level 1.80

# Read the drawn pump
set channel [open [bench::setting NETLIST] r]
set netlist [read $channel]
close $channel
set elements [blocks::elements $netlist mosdub_pump]

# Write the block runs of the core devices
# The switches are read at the corner's supply, for the regulation case,
# and at 1.1 V, for the headroom case.
set lines [list "mosdub model block runs" ".include [bench::setting HEADER]"]
foreach segment {a b} {
    lappend lines {*}[blocks::resistance_lines $elements $segment $vdd $output_level]
    lappend lines {*}[blocks::capacitance_lines $elements $segment $vdd $output_level]
}
set low_lines [list "mosdub model block runs at 1.1 V" ".include [bench::setting HEADER]"]
foreach segment {a b} {
    lappend low_lines {*}[blocks::resistance_lines $elements $segment 1.1 1.84]
}

# Run one block deck
# control holds the deck's .control lines, or nothing where the lines
# carry their own.
proc run_deck {name lines {control {}}} {
    global folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    if {[llength $control]} {
        puts $channel ".control\n[join $control \n]\n.endc\n.end"
    }
    close $channel
    bench::say "simulating $name"
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "model: ngspice failed on $name ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase {error|timestep too small} $text]} {
        error "model: ngspice reported an error on $name, see $log"
    }
    return $text
}

# Run the device blocks
set text [run_deck model_devices $lines [blocks::control_lines {a b}]]
set names {}
foreach segment {a b} {
    lappend names pmos_${segment}_ohm nmos_${segment}_ohm node_${segment}_f fly_${segment}_f plate_${segment}_f back_${segment}_f
}
set values [blocks::read_values $text $names]
set parameters [blocks::parameters $values]

set text [run_deck model_devices_low $low_lines [blocks::resistance_control {a b}]]
set low_values [blocks::read_values $text {pmos_a_ohm nmos_a_ohm pmos_b_ohm nmos_b_ohm}]

# Run the comparator block
# The comparator bench is run as it stands, with this corner's models and
# netlist, and its offset is the middle of its rising and falling trips.
# The headroom case holds VREF at 1.0 V, where the tap sits near 0.61 V
# and every decision pumps whatever the offset, so -headroom leaves the
# comparator run out and keeps the model's typical offset.
set headroom_only [expr {"-headroom" in $argv}]
if {$headroom_only} {
    bench::say "the headroom case pumps on every decision, so the comparator run is left out"
} else {
    set channel [open [file join $bench::root benches comparator.sp] r]
    set comparator [split [read $channel] \n]
    close $channel
    set lines [list [lindex $comparator 0] ".include [bench::setting HEADER]" ".include [bench::setting NETLIST]" \
        {*}[lrange $comparator 1 end]]
    set text [run_deck model_comparator $lines]
    set offset [expr {1e-3 * [dict get [blocks::read_values $text offset_mv] offset_mv]}]
    dict set parameters OFFSET_V $offset
}

# Write the parameters
set channel [open [file join $folder model_parameters.txt] w]
dict for {name value} $parameters {
    puts $channel "$name $value"
}
close $channel

# Run the model
# The steady case needs the comparator's offset, so -headroom runs the
# headroom case alone.
bench::say "running the model"
if {!$headroom_only} {
    set model [model::run $parameters steady [dict create vin $vdd load 150e-6 range 1 code 0 vstart $output_level] $folder]
}
set low_parameters [dict merge $parameters [dict create \
    PMOS_A_OHM [dict get $low_values pmos_a_ohm] NMOS_A_OHM [dict get $low_values nmos_a_ohm] \
    PMOS_B_OHM [dict get $low_values pmos_b_ohm] NMOS_B_OHM [dict get $low_values nmos_b_ohm]]]
set headroom [model::run $low_parameters headroom [dict create vin 1.1 vref 1.0 load 0 vstart 1.84 \
    settle_us 2 window_us 20] $folder]

# Run the transistor case
# The same case on transistors, untrimmed, at the corner's supply. Only
# model_agreement reads it, at tt, so other corners leave it out unless the
# bench runs with -agreement (the records outside CI). With -headroom the
# bench gives the model's figures alone, for model_headroom.
if {!$headroom_only && ([bench::setting CORNER] eq "tt" || "-agreement" in $argv)} {
    set efficiency [dict get $model efficiency_pct]
    set options [dict merge [bench::step_options] [dict create vin $vdd range 1 load 150e-6 pull 0 \
        vstart $output_level stop 4u code 0 saves [bench::case_saves]]]
    set figures [bench::case_figures [bench::run model_transistor $options] 150e-6]
    set transistor [expr {100 * [dict get $figures efficiency]}]
    measure::figure agreement_pp [expr {abs($efficiency - $transistor)}]
    measure::figure efficiency_transistor_pct $transistor
    measure::figure mean_transistor_v [dict get $figures mean] %.5f
    measure::figure share_transistor [dict get $figures share]
} elseif {$headroom_only} {
    bench::say "the headroom bench gives the model's figures alone, so the transistor case is left out"
} else {
    bench::say "no row reads the transistor case at [bench::setting CORNER], so it is left out"
}

# Print the figures
if {!$headroom_only} {
    measure::figure efficiency_model_pct [dict get $model efficiency_pct]
    measure::figure mean_model_v [dict get $model mean_v] %.5f
    measure::figure share_model [dict get $model share]
    measure::figure offset_mv [expr {1e3 * [dict get $parameters OFFSET_V]}]
}
measure::figure pump_current_ua [dict get $headroom current_ua]
foreach name {PMOS_A_OHM NMOS_A_OHM PMOS_B_OHM NMOS_B_OHM} {
    measure::figure [string tolower $name] [dict get $parameters $name]
}
measure::figure fly_a_pf [expr {1e12 * [dict get $parameters FLY_A_F]}]
measure::figure fly_b_pf [expr {1e12 * [dict get $parameters FLY_B_F]}]
measure::figure top_ratio_pct [expr {100 * [dict get $parameters TOP_RATIO]}]
measure::figure bottom_ratio_pct [expr {100 * [dict get $parameters BOTTOM_RATIO]}]
