# Datasheet plots

source [file join [file dirname [info script]] .. tools measure.tcl]

set records build/datasheet
set spectrum build/model/records/spectrum_tt.csv
set condition "at tt, 1.2 V, 150 uA"
set into doc
set work build/plots
set plots {}
set names {efficiency output trim startup spectrum}
for {set index 0} {$index < [llength $argv]} {incr index} {
    set argument [lindex $argv $index]
    switch -- $argument {
        -records - -spectrum - -into {
            set [string range $argument 1 end] [lindex $argv [incr index]]
        }
        -condition {
            set condition [lindex $argv [incr index]]
        }
        default {
            if {$argument ni $names} {
                puts stderr "plots: unknown plot or option '$argument' (plots: $names, options: -records DIR -spectrum CSV -condition TEXT -into DIR)"
                exit 2
            }
            lappend plots $argument
        }
    }
}
if {"-spectrum" in $argv && "-condition" ni $argv} {
    set condition ""
}
if {[llength $plots] == 0} {
    set plots $names
}
file mkdir $work $into

set corners {tt ss_cold ff_hot}
set supplies {tt 1.2 ss_cold 1.1 ff_hot 1.4}
set colours {tt "#1f5fbf" ss_cold "#2a9d3a" ff_hot "#c8321e"}
set loads {high {150 100 50} low {20 10 5}}
set extracted "schematic with the extracted pump"

# Find the one bench folder of a run
proc bench_folder {run} {
    set folders [glob -nocomplain -types d [file join $::records $run spec * *]]
    if {[llength $folders] != 1} {
        error "plots: $::records/$run holds [llength $folders] bench folders, expected one (run make curves)"
    }
    return [lindex $folders 0]
}

# Check that a regulator run simulated the extracted pump
proc check_extracted {run} {
    bench_folder $run
    if {![file exists [file join $::records $run cells mosdub_pump flat.spice]]} {
        error "plots: $::records/$run holds no extracted pump, so its curves would not be from the extracted pump"
    }
}

# Read the figures that a command bench printed
# A printed figure that is not a number fails, and so does a missing one.
proc read_figures {run wanted} {
    set path [file join [bench_folder $run] command.log]
    if {![file readable $path]} {
        error "plots: no command.log in the run $run"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_0-9]+) = (.*)$} $line -> name value]} continue
        if {![string is double -strict $value]} {
            error "plots: $path gives $name the value '$value', not a number"
        }
        dict set figures $name $value
    }
    foreach name $wanted {
        if {![dict exists $figures $name]} {
            error "plots: $path prints no $name, so the run $run did not finish"
        }
    }
    return $figures
}

# Read the figures of one load
# A case needs two whole packet intervals in its window.
proc load_figures {run range load} {
    set case ${range}_${load}ua
    set figures [read_figures $run [list efficiency_${case}_pct mean_${case}_v intervals_$case code]]
    if {[dict get $figures intervals_$case] < 2} {
        error "plots: $run has [dict get $figures intervals_$case] packet intervals at $load uA, fewer than two"
    }
    return [dict create efficiency [dict get $figures efficiency_${case}_pct] \
        mean [dict get $figures mean_${case}_v] code [dict get $figures code]]
}

# Write a data file for gnuplot
proc write_data {name lines} {
    set path [file join $::work $name.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Run gnuplot and check the picture
proc render {name script} {
    set path [file join $::into $name.png]
    set text "set terminal pngcairo size 640,400 font 'sans,9' noenhanced\nset output '$path'\n$script\nunset output\n"
    set script_path [file join $::work $name.gp]
    set channel [open $script_path w]
    puts -nonewline $channel $text
    close $channel
    file delete $path
    if {[catch {exec gnuplot $script_path 2>@1} message]} {
        error "plots: gnuplot failed on $script_path: $message"
    }
    if {![file exists $path]} {
        error "plots: gnuplot wrote no $path"
    }
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    binary scan [string range $header 16 23] II width height
    set size [file size $path]
    if {$size >= 60000} {
        error "plots: $path is $size bytes, over 60 kB"
    }
    puts "plots: wrote $path, $width by $height pixels, $size bytes"
}

# Plot efficiency against load
proc efficiency {} {
    set commands {}
    puts [format "%-8s %-6s %8s %12s %6s" corner range load_ua efficiency_pct code]
    foreach corner $::corners {
        foreach range {high low} {
            set run load_sweep_${range}_$corner
            check_extracted $run
            set lines {}
            foreach load [lsort -integer [dict get $::loads $range]] {
                set figures [load_figures $run $range $load]
                lappend lines "$load [dict get $figures efficiency]"
                puts [format "%-8s %-6s %8d %12.2f %6d" $corner $range $load [dict get $figures efficiency] [dict get $figures code]]
            }
            set data [write_data efficiency_${range}_$corner $lines]
            set style [expr {$range eq "high" ? "dt 1 pt 7" : "dt 2 pt 9"}]
            lappend commands "'$data' using 1:2 with linespoints lw 1.5 ps 1.1 $style lc rgb '[dict get $::colours $corner]' title '$corner, [dict get $::supplies $corner] V, $range range'"
        }
    }
    render efficiency "
set title 'mosdub efficiency against load, trimmed ($::extracted)'
set xlabel 'Load current (uA)'
set ylabel 'Efficiency (%)'
set logscale x
set xrange \[4:200\]
set xtics (5, 10, 20, 50, 100, 150)
set yrange \[0:100\]
set grid
set key bottom right
plot [join $commands {, }]"
}

# Plot mean output against load and input
proc output {} {
    set commands {}
    puts [format "%-8s %-6s %8s %10s" corner range load_ua mean_v]
    foreach corner $::corners {
        foreach range {high low} {
            set run load_sweep_${range}_$corner
            check_extracted $run
            set lines {}
            foreach load [lsort -integer [dict get $::loads $range]] {
                set mean [dict get [load_figures $run $range $load] mean]
                lappend lines "$load $mean"
                puts [format "%-8s %-6s %8d %10.5f" $corner $range $load $mean]
            }
            set data [write_data output_${range}_$corner $lines]
            set style [expr {$range eq "high" ? "dt 1 pt 7" : "dt 2 pt 9"}]
            set title [expr {$range eq "high" ? "title '$corner'" : "notitle"}]
            lappend commands "'$data' using 1:2 with linespoints lw 1.5 ps 1 $style lc rgb '[dict get $::colours $corner]' $title"
        }
    }

    # Take 1.2 V from the load sweep at tt's own supply
    set lines {}
    puts [format "%-8s %6s %10s %6s" corner vin_v mean_v code]
    foreach vdd {1.1 1.2 1.3 1.4} {
        set run [expr {$vdd == 1.2 ? "load_sweep_high_tt" : "input_sweep_tt_[string map {. v} $vdd]"}]
        check_extracted $run
        set figures [load_figures $run high 150]
        lappend lines "$vdd [dict get $figures mean]"
        puts [format "%-8s %6.1f %10.5f %6d" tt $vdd [dict get $figures mean] [dict get $figures code]]
    }
    set data [write_data output_input_tt $lines]
    render output "
set multiplot layout 1,2 title 'mosdub mean output, trimmed ($::extracted)'
set grid
set ylabel 'Mean output (V)'
set format y '%.4f'
set title \"Against load, at each corner's supply\" font ',9'
set xlabel 'Load current (uA), low range dashed'
set logscale x
set xrange \[4:200\]
set xtics (5, 10, 20, 50, 150)
set key top left vertical samplen 1.5 font ',8'
set offsets 0, 0, graph 0.22, graph 0.05
plot [join $commands {, }]
unset logscale x
set title 'Against input, tt, high range, 150 uA' font ',9'
set xlabel 'Input voltage (V)'
set offsets 0, 0, graph 0.05, graph 0.05
set xrange \[1.05:1.45\]
set xtics 1.1, 0.1, 1.4
set key off
plot '$data' using 1:2 with linespoints lw 1.5 pt 7 lc rgb '[dict get $::colours tt]'
unset multiplot"
}

# Read the threshold of every code
proc read_thresholds {run} {
    set thresholds [measure::read_thresholds [file join [bench_folder $run] thresholds.txt]]
    for {set code -16} {$code < 16} {incr code} {
        if {![dict exists $thresholds $code]} {
            error "plots: the run $run has no threshold for code $code"
        }
    }
    return $thresholds
}

# Plot the output threshold against code
proc trim {} {
    set commands {}
    set all [dict create]
    foreach corner $::corners {
        set thresholds [read_thresholds trim_$corner]
        set lines {}
        for {set code -16} {$code < 16} {incr code} {
            lappend lines "$code [dict get $thresholds $code]"
        }
        set data [write_data trim_$corner $lines]
        set points [dict get {tt "pt 7 ps 0.6" ss_cold "pt 6 ps 1.2" ff_hot "pt 2 ps 0.9"} $corner]
        lappend commands "'$data' using 1:2 with linespoints lw 1.2 $points lc rgb '[dict get $::colours $corner]' title '$corner, [dict get $::supplies $corner] V'"
        dict set all $corner $thresholds
        puts [format "%-8s code -16 %.4f V, code 0 %.4f V, code 15 %.4f V" $corner \
            [dict get $thresholds -16] [dict get $thresholds 0] [dict get $thresholds 15]]
    }

    # Give the spread of the corners, whose lines overlap
    set spread 0.0
    for {set code -16} {$code < 16} {incr code} {
        set values [lmap corner $::corners {dict get $all $corner $code}]
        set spread [expr {max($spread, [tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}]
    }
    puts [format "trim: the corners differ by at most %.2f mV at any code" [expr {1e3 * $spread}]]
    render trim "
set title 'mosdub output threshold against trim code (divider schematic)'
set label 'The corners differ by at most [format %.1f [expr {1e3 * $spread}]] mV at any code' at graph 0.4, graph 0.08
set xlabel \"Trim code (two's complement)\"
set ylabel 'Output threshold (V)'
set xrange \[-17:16\]
set xtics -16, 4, 16
set format y '%.2f'
set grid
set key top left
plot [join $commands {, }]"
}

# Thin a start-up record
# Keep a point every 5 ns, and every point where a column moved by 10 mV,
# so that the edges of PRECHARGE keep their shape.
proc thin_startup {table} {
    set lines {}
    set last_time -1.0
    set last_vout -1.0
    set last_precharge -1.0
    foreach time [measure::column $table time] vout [measure::column $table vout] \
            precharge [measure::column $table precharge] {
        if {$time - $last_time < 5e-9 && abs($vout - $last_vout) < 0.01 && abs($precharge - $last_precharge) < 0.01} continue
        lappend lines [format "%.5f %.5f %.5f" [expr {1e6 * ($time - 200e-9)}] $vout $precharge]
        set last_time $time
        set last_vout $vout
        set last_precharge $precharge
    }
    return $lines
}

# Plot the start-up from a discharged output
# EN rises at 200 ns in the bench, and time runs from there.
proc startup {} {
    set vout_commands {}
    set precharge_commands {}
    foreach corner $::corners {
        set run startup_$corner
        check_extracted $run
        set table [measure::read_table [file join [bench_folder $run] startup_discharged.txt]]
        set times [measure::column $table time]
        set vout [measure::column $table vout]
        set crossing [measure::crossings $times $vout 1.75 rise]
        if {[llength $crossing] == 0} {
            error "plots: the output of $run never reaches 1.75 V"
        }
        set data [write_data startup_$corner [thin_startup $table]]
        set colour [dict get $::colours $corner]
        lappend vout_commands "'$data' using 1:2 with lines lw 1.5 lc rgb '$colour' title '$corner'"
        lappend precharge_commands "'$data' using 1:3 with lines lw 1.5 lc rgb '$colour' notitle"
        puts [format "%-8s reaches 1.75 V at %.2f us after EN, record ends at %.2f us" $corner \
            [expr {1e6 * ([lindex $crossing 0] - 200e-9)}] [expr {1e6 * ([lindex $times end] - 200e-9)}]]
    }
    render startup "
set multiplot title 'mosdub start-up from 0 V at 1.1 V, no load ($::extracted)'
set grid
set xrange \[0:*\]
set lmargin 10
set rmargin 3
set origin 0, 0.36
set size 1, 0.58
set ylabel 'VOUT (V)'
set format x ''
set yrange \[0:1.9\]
set arrow from graph 0, first 1.75 to graph 1, first 1.75 nohead dt 3 lc rgb 'gray40'
set key bottom right
plot [join $vout_commands {, }]
unset arrow
set origin 0, 0
set size 1, 0.38
set tmargin 0
set format x '%g'
set xlabel 'Time from EN (us)'
set ylabel 'PRECHARGE (V)'
set yrange \[-0.1:1.3\]
set ytics 0, 0.5, 1
plot [join $precharge_commands {, }]
unset multiplot"
}

# Read the model's spectrum
# Lines starting with # and one header line are passed over. Every other
# line is a frequency in Hz and an amplitude in dBV.
proc read_spectrum {path} {
    if {![file readable $path]} {
        error "plots: no spectrum at $path (make model-records writes it)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    set number 0
    set header 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != 2} {
            error "plots: $path line $number has [llength $fields] fields, expected frequency and amplitude"
        }
        lassign $fields frequency amplitude
        if {![string is double -strict $frequency] && [llength $lines] == 0 && !$header} {
            set header 1
            continue
        }
        if {![string is double -strict $frequency] || ![string is double -strict $amplitude]
                || $amplitude != $amplitude || abs($amplitude) == Inf} {
            error "plots: $path line $number '$line' is not two numbers"
        }
        if {$frequency <= 0 || ([llength $lines] && $frequency <= [lindex $lines end 0])} {
            error "plots: $path line $number has frequency $frequency, which is not positive and rising"
        }
        lappend lines [list $frequency $amplitude]
    }
    if {[llength $lines] < 2} {
        error "plots: $path holds [llength $lines] points, at least 2 are needed"
    }
    return $lines
}

# Plot the ripple spectrum of the model
proc spectrum {} {
    set points [read_spectrum $::spectrum]
    set data [write_data spectrum [lmap point $points {join $point " "}]]
    set peak [lindex [lsort -real -decreasing -index 1 $points] 0]
    puts [format "spectrum: %d points from %s, largest %.1f dBV at %.4g Hz" [llength $points] $::spectrum \
        [lindex $peak 1] [lindex $peak 0]]
    render spectrum "
set title 'mosdub output ripple spectrum[expr {$::condition eq "" ? "" : " $::condition"}] (real-number model)'
set xlabel 'Frequency (Hz)'
set ylabel 'Amplitude (dBV)'
set logscale x
set format x '%.0s%c'
set grid
set key off
plot '$data' using 1:2 with lines lw 1.2 lc rgb '[dict get $::colours tt]'"
}

# Make every plot asked for
set failed {}
foreach plot $plots {
    puts "plots: $plot"
    if {[catch {$plot} message]} {
        puts stderr $message
        lappend failed $plot
    }
}
if {[llength $failed]} {
    puts stderr "plots: FAILED: [join $failed {, }]"
    exit 1
}
puts "plots: every plot written"
