# mosdub model runner

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Run one case of the real-number model
# parameters maps the model's parameter names to values, settings the
# case's plusargs. The model is compiled for each run, because Icarus takes
# parameters at compile time. Returns the figures that the case prints.
proc model::run {parameters name settings folder} {
    variable root
    set tag [dict get [dict merge {tag ""} $settings] tag]
    set settings [dict remove $settings tag]
    set image [file join $folder model_$name$tag.vvp]
    set command [list iverilog -g2012 -o $image]
    dict for {parameter value} $parameters {
        lappend command -Pmosdub_cases.$parameter=$value
    }
    lappend command [file join $root model mosdub.sv] [file join $root model cases.sv] \
        [file join $root rtl mosdub_ctrl.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "model: iverilog failed ($message)"
    }
    set arguments [list +case=$name]
    dict for {key value} $settings {
        lappend arguments +$key=$value
    }
    if {[catch {exec vvp -n $image {*}$arguments 2>@1} text]} {
        error "model: the $name case failed ($text)"
    }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "model: the $name case printed '$line'"
            }
            dict set figures $key $value
        }
    }
    if {![dict size $figures]} {
        error "model: the $name case printed no figure ($text)"
    }
    return $figures
}
