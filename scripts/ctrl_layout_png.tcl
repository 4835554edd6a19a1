# Layout picture of mosdub_ctrl

# Run after `make flow` with `openroad -no_splash -exit scripts/ctrl_layout_png.tcl`.
# It writes doc/mosdub_ctrl_layout.png from the routed block in build/flow.

set odb build/flow/results/sky130hd/mosdub_ctrl/base/6_final.odb
set png doc/mosdub_ctrl_layout.png

# Load the routed block
if {![file exists $odb]} {
    puts stderr "ctrl_layout_png: no $odb, run make flow first"
    exit 1
}
puts "ctrl_layout_png: render $odb"
read_db $odb

# Draw without a display
set env(QT_QPA_PLATFORM) offscreen
file delete $png

# Render the die with its signal routing
# The power rails and straps are hidden, since they would cover the cells.
set box [[ord::get_db_block] getDieArea]
set area [list \
    [ord::dbu_to_microns [$box xMin]] [ord::dbu_to_microns [$box yMin]] \
    [ord::dbu_to_microns [$box xMax]] [ord::dbu_to_microns [$box yMax]]]
gui::show [list apply {{png area} {
    gui::set_display_controls "Nets/Power" visible false
    gui::set_display_controls "Nets/Ground" visible false
    gui::set_display_controls "Instances/Physical/Fill cell" visible false
    save_image -area $area -resolution 0.12 $png
}} $png $area] false

# Check the picture
if {![file exists $png]} {
    puts stderr "ctrl_layout_png: no $png written"
    exit 1
}
puts "ctrl_layout_png: wrote $png, [file size $png] bytes"
