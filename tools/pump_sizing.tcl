# Doubler sizing model

# Closed-form model of the single-stage cross-coupled doubler (NMOS
# cross-coupled pair, PMOS output switches). The operation and the
# charge lost to the top-plate parasitic follow "Analysis and design of
# cross-coupled charge pump for low power on chip applications"
# (M. H. Eid and E. Rodriguez-Villegas, Microelectronics Journal, 2017),
# Section 3, Eqs. 1 to 3. The settling factor, the loss split, the
# regulated operating point and the optimum switch width below are
# derived here from charge conservation, not taken from that paper.

# Values are in SI units (V, A, Hz, F, ohm). Widths are in um,
# ron_per_um in ohm um and cpar_per_um in F/um.

package require Tcl 8.6
package provide pump_sizing 0.1

namespace eval pump_sizing {
    variable required {vin iload fclk cfly cpar cbottom cout}

    # Optional parameters with their defaults
    variable optional {
        rsw 0 rnmos {} cdrv 0 iquiescent 0 vreg {}
        ron_per_um {} cpar_per_um {} wpmos {}
    }

    # Parameters that must be strictly positive
    variable positive {vin fclk cfly cout vreg ron_per_um cpar_per_um wpmos}

    # Fixed iteration count of the width search
    variable search_steps 200
}

# Report and stop
proc pump_sizing::fail {message} {
    return -code error -errorcode PUMP_SIZING "pump_sizing: $message"
}

# Check and complete the parameters
proc pump_sizing::parameters {arguments} {
    variable required
    variable optional
    variable positive
    if {[llength $arguments] == 1} {
        set arguments [lindex $arguments 0]
    }
    if {[llength $arguments] % 2} {
        fail "parameters come as name value pairs, got an odd count: $arguments"
    }
    set parameters [dict create]
    foreach {name value} $arguments {
        if {$name ni $required && ![dict exists $optional $name]} {
            fail "unknown parameter $name"
        }
        if {![string is double -strict $value] || [catch {expr {$value * 0 == 0}}]} {
            fail "parameter $name must be a finite number, got '$value'"
        }
        set value [expr {double($value)}]
        if {$value < 0} {
            fail "parameter $name must not be negative, got $value"
        }
        if {$value == 0 && $name in $positive} {
            fail "parameter $name must be positive, got $value"
        }
        dict set parameters $name $value
    }
    foreach name $required {
        if {![dict exists $parameters $name]} {
            fail "missing parameter $name"
        }
    }
    foreach {name default} $optional {
        if {![dict exists $parameters $name]} {
            dict set parameters $name $default
        }
    }
    if {[dict get $parameters wpmos] ne ""} {
        foreach name {ron_per_um cpar_per_um} {
            if {[dict get $parameters $name] eq ""} {
                fail "missing parameter $name, which wpmos needs"
            }
        }
        if {[dict get $parameters rsw] != 0} {
            fail "give either rsw or wpmos, not both"
        }
    }
    return $parameters
}

# Settling factor of one packet
#
#   a = exp(-th / tau_p),  tau_p = rp (cfly + cp)   delivery through the PMOS
#   b = exp(-th / tau_n),  tau_n = rn (cfly + cp)   recharge through the NMOS
#   k = (1 - a) (1 - b) / (1 - a b)
#
# th = 1 / (2 fclk) is the time between two flips. k = 1 for ideal
# switches, and k tends to th / (tau_p + tau_n) for slow ones, which
# makes the output resistance rp + rn.
proc pump_sizing::settling {th rp rn ctotal} {
    set a [expr {$rp > 0 ? exp(-$th / ($rp * $ctotal)) : 0.0}]
    set b [expr {$rn > 0 ? exp(-$th / ($rn * $ctotal)) : 0.0}]
    return [expr {(1.0 - $a) * (1.0 - $b) / (1.0 - $a * $b)}]
}

# Evaluate one operating point
proc pump_sizing::operate {parameters} {
    dict with parameters {}

    # Resolve the PMOS switch
    if {$wpmos ne ""} {
        set rp [expr {$ron_per_um / $wpmos}]
        set cp [expr {$cpar + $cpar_per_um * $wpmos}]
    } else {
        set rp $rsw
        set cp $cpar
    }
    set rn [expr {$rnmos eq "" ? $rp : $rnmos}]

    # Boost and settling
    #
    #   alpha  = cfly / (cfly + cp)         share of VIN that reaches the top plate
    #   ctotal = cfly + cp                  capacitance of one boosted node
    #
    # Both plates flip on every CLK edge, so flips come at 2 fclk and each
    # flip delivers one packet from one side. The output charge per second
    # is then 2 fclk q, which for the ideal pump is
    #   2 fclk cfly (2 vin - vout) = fclk C (2 vin - vout),  C = 2 cfly.
    set alpha [expr {$cfly / ($cfly + $cp)}]
    set ctotal [expr {$cfly + $cp}]
    set th [expr {0.5 / $fclk}]
    set k [settling $th $rp $rn $ctotal]

    # Packet and mean output
    #
    #   q    = k ctotal ((1 + alpha) vin - vout)
    #   vout = (1 + alpha) vin - iload / (2 fclk k ctotal)
    #
    # With cp = 0 and k = 1 this is vout = 2 vin - iload / (fclk C).
    set vout [expr {(1.0 + $alpha) * $vin - $iload / (2.0 * $fclk * $k * $ctotal)}]
    if {$vout <= $vin} {
        fail [format "load of %g A is more than the pump can supply (vout would be %g V)" $iload $vout]
    }

    # Ripple, free-running
    #
    #   ripple = q / cout = iload / (2 fclk cout)
    #
    # This is the bound for a packet that settles well within th.
    set ripple [expr {$iload / (2.0 * $fclk * $cout)}]

    # Input charge per flip, per side
    #
    # The NMOS refills exactly the packet q. The driver lifting a bottom
    # plate supplies cbottom vin and cfly (1 - alpha) vin, and while the
    # packet leaves it supplies alpha q more. So
    #   iin = (1 + alpha) iload + 2 fclk vin (cfly (1 - alpha) + cbottom + cdrv) + iquiescent
    set costs [flip_costs $parameters $cp $alpha $fclk]
    set iin [expr {(1.0 + $alpha) * $iload + [dict get $costs current] + $iquiescent}]
    set pin [expr {$vin * $iin}]
    set pout [expr {$vout * $iload}]

    # Loss split
    #
    #   loss_top        = 2 fclk vin^2 cfly cp / (cfly + cp)
    #   loss_bottom     = 2 fclk vin^2 cbottom
    #   loss_driver     = 2 fclk vin^2 cdrv
    #   loss_sharing    = iload^2 / (2 fclk ctotal)             ideal switches
    #   loss_conduction = iload^2 / (2 fclk ctotal) (1 / k - 1) finite switches
    #   loss_quiescent  = vin iquiescent
    #
    # These add up to pin - pout exactly.
    set sharing [expr {$iload * $iload / (2.0 * $fclk * $ctotal)}]
    set result [dict create \
        vout $vout \
        ripple $ripple \
        efficiency [expr {$pout / $pin}] \
        input_current $iin \
        input_power $pin \
        output_power $pout \
        loss_top [dict get $costs top] \
        loss_bottom [dict get $costs bottom] \
        loss_driver [dict get $costs driver] \
        loss_sharing $sharing \
        loss_conduction [expr {$sharing * (1.0 / $k - 1.0)}] \
        loss_quiescent [expr {$vin * $iquiescent}] \
        settling $k \
        rsw_pmos $rp \
        rsw_nmos $rn \
        cpar_node $cp]

    # Regulated operating point
    #
    # Under pulse skipping each flip delivers a whole packet at vreg, and
    # the pump acts as if clocked at fequivalent:
    #   q_reg       = k ctotal ((1 + alpha) vin - vreg)
    #   fequivalent = iload / (2 q_reg)         flips come at 2 fequivalent
    #   ripple_reg  = q_reg / cout + iload / (2 fclk cout)
    # The second ripple term is the droop between two decisions. The
    # model keeps k from th, which is conservative because a skipped flip
    # gives the packet longer to settle.
    if {$vreg ne ""} {
        set packet [expr {$k * $ctotal * ((1.0 + $alpha) * $vin - $vreg)}]
        if {$packet <= 0 || $vout < $vreg} {
            dict set result regulates 0
        } else {
            set fequivalent [expr {$iload / (2.0 * $packet)}]
            set costs [flip_costs $parameters $cp $alpha $fequivalent]
            set iin [expr {(1.0 + $alpha) * $iload + [dict get $costs current] + $iquiescent}]
            dict set result regulates 1
            dict set result regulated_flip_rate [expr {2.0 * $fequivalent}]
            dict set result regulated_packet $packet
            dict set result regulated_ripple [expr {$packet / $cout + $iload / (2.0 * $fclk * $cout)}]
            dict set result regulated_input_current $iin
            dict set result regulated_efficiency [expr {$vreg * $iload / ($vin * $iin)}]
            dict set result regulated_loss_top [dict get $costs top]
            dict set result regulated_loss_bottom [dict get $costs bottom]
            dict set result regulated_loss_driver [dict get $costs driver]
            dict set result regulated_loss_transfer [expr {$iload * ((1.0 + $alpha) * $vin - $vreg)}]
        }
    }
    return $result
}

# Charge and power spent per flip
proc pump_sizing::flip_costs {parameters cp alpha rate} {
    dict with parameters {}
    set scale [expr {2.0 * $rate * $vin * $vin}]
    set top [expr {$scale * $cfly * (1.0 - $alpha)}]
    set bottom [expr {$scale * $cbottom}]
    set driver [expr {$scale * $cdrv}]
    return [dict create \
        current [expr {($top + $bottom + $driver) / $vin}] \
        top $top bottom $bottom driver $driver]
}

# Find the PMOS width of best efficiency
#
# A wider switch settles faster (rp = ron_per_um / W) but adds
# cpar_per_um W to every boosted node. The efficiency is taken at vreg
# when it is given, else free-running, and the search is a golden
# section over ln W from 0.1 um to 100 mm with a fixed step count.
proc pump_sizing::optimum_width {parameters} {
    variable search_steps
    dict set parameters rsw 0
    set low [expr {log(0.1)}]
    set high [expr {log(1e5)}]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set score_left [width_score $parameters $left]
    set score_right [width_score $parameters $right]
    for {set step 0} {$step < $search_steps} {incr step} {
        if {$score_left >= $score_right} {
            set high $right
            set right $left
            set score_right $score_left
            set left [expr {$high - $ratio * ($high - $low)}]
            set score_left [width_score $parameters $left]
        } else {
            set low $left
            set left $right
            set score_left $score_right
            set right [expr {$low + $ratio * ($high - $low)}]
            set score_right [width_score $parameters $right]
        }
    }
    return [expr {exp(0.5 * ($low + $high))}]
}

proc pump_sizing::width_score {parameters log_width} {
    dict set parameters wpmos [expr {exp($log_width)}]
    if {[catch {operate $parameters} result]} {
        return 0.0
    }
    if {[dict exists $result regulated_efficiency]} {
        return [dict get $result regulated_efficiency]
    }
    if {[dict get $parameters vreg] ne ""} {
        return 0.0
    }
    return [dict get $result efficiency]
}

# Evaluate the model
proc pump_sizing::evaluate {args} {
    set parameters [parameters $args]
    set result [operate $parameters]
    if {[dict get $parameters ron_per_um] ne "" && [dict get $parameters cpar_per_um] ne ""} {
        dict set result wpmos_optimum [optimum_width $parameters]
    }
    return $result
}

# Print results as name = value lines
proc pump_sizing::report {result} {
    set lines {}
    dict for {name value} $result {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {pump_sizing::evaluate {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts [pump_sizing::report $result]
}
