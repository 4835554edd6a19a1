# Schematic typing library

# Procedures that the schematic scripts beside this file share. Each script
# sources it, emits its lines in order and writes them with write_schematic.

set out {}
set label_count 0

proc emit {line} {
    lappend ::out $line
}

proc label {x y net {flip 0}} {
    incr ::label_count
    emit "C {devices/lab_pin.sym} $x $y 0 $flip {name=l$::label_count sig_type=std_logic lab=$net}"
}

proc wire {x1 y1 x2 y2 net} {
    emit "N $x1 $y1 $x2 $y2 {lab=$net}"
}

proc text {x y words {size 0.2} {flip 0}} {
    emit "T {$words} $x $y 0 $flip $size $size {}"
}

# Junction areas of a kit MOSFET, as the kit's symbols compute them
set area "ad=\"expr('int((@nf + 1)/2) * @W / @nf * 0.29')\" pd=\"expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')\"\
 as=\"expr('int((@nf + 2)/2) * @W / @nf * 0.29')\" ps=\"expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')\"\
 nrd=\"expr('0.29 / @W ')\" nrs=\"expr('0.29 / @W ')\""

# Write the emitted lines beside the calling script
proc write_schematic {name} {
    set path [file join [file dirname [info script]] $name.sch]
    set file [open $path w]
    fconfigure $file -translation lf
    puts $file [join $::out \n]
    close $file
    puts "wrote $path, [llength $::out] lines"
}
