# =============================================================================
# resistor.tcl  Temperature coefficient of res_xhigh_po from its model card
# =============================================================================
# The body of res_xhigh_po is a resistor whose value is an expression of its
# own voltage, and ngspice leaves the temperature coefficients of its model
# out, so a simulation gives the same resistance at every temperature.  The
# factor below is the card's tc1 and tc2 of the body, which is all but about
# 200 ohm of any divider segment.

namespace eval ::didas::resistor {
    variable corners {nom high low}
}

# ---------------------------------------------------------------- card

proc ::didas::resistor::slurp {path} {
    if {![file readable $path]} {
        error "resistor: cannot read model file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::didas::resistor::folder {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "resistor: PDK_ROOT is not set"
    }
    file join $::env(PDK_ROOT) sky130A libs.tech combined continuous
}

# Sheet resistance, tc1, tc2 and tnom of the body at a resistor corner.
proc ::didas::resistor::card {corner {folder ""}} {
    variable corners
    if {$corner ni $corners} {
        error "resistor: '$corner' is not a resistor corner of the kit ([join $corners {, }])"
    }
    if {$folder eq ""} { set folder [folder] }

    set text [slurp [file join $folder parameters_res_$corner.spice]]
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([^\}]*)\}} $text -> rs]} {
        error "resistor: no sheet resistance of res_xhigh_po in parameters_res_$corner.spice"
    }
    set rs [evaluate [string map {corner_factor 1.0} $rs] "sheet resistance"]

    set text [slurp [file join $folder models_resistors.spice]]
    set start [string first ".subckt  sky130_fd_pr__res_xhigh_po " $text]
    set stop  [string first ".ends sky130_fd_pr__res_xhigh_po" $text]
    if {$start < 0 || $stop < $start} {
        error "resistor: no subcircuit sky130_fd_pr__res_xhigh_po in models_resistors.spice"
    }
    set body [string range $text $start $stop]
    if {![regexp {\.model resbody r tc1 = \{([^\}]*)\} tc2 = (\S+) tnom = (\S+)} $body -> tc1 tc2 tnom]} {
        error "resistor: no tc1, tc2 and tnom of the body of res_xhigh_po"
    }
    set tc1 [evaluate [string map [list sw_sky130_fd_pr__res_xhigh_po_rs $rs] $tc1] tc1]
    foreach name {tc2 tnom} {
        set value [set $name]
        if {![string is double -strict $value]} {
            error "resistor: $name of the body of res_xhigh_po is '$value', not a number"
        }
    }
    return [dict create rs $rs tc1 $tc1 tc2 $tc2 tnom $tnom]
}

proc ::didas::resistor::evaluate {text what} {
    if {![regexp {^[-+*/.0-9eE() ]+$} $text] || [catch {expr $text} value]} {
        error "resistor: the $what of the card, '$text', is not a number"
    }
    return $value
}

# ---------------------------------------------------------------- temperature

proc ::didas::resistor::factor {card temperature} {
    if {![string is double -strict $temperature]} {
        error "resistor: temperature '$temperature' is not a number"
    }
    set delta [expr {$temperature - [dict get $card tnom]}]
    expr {1.0 + [dict get $card tc1] * $delta + [dict get $card tc2] * $delta * $delta}
}

# A resistance that ngspice gives, moved to a temperature by the card.
proc ::didas::resistor::at {resistance corner temperature} {
    expr {$resistance * [factor [card $corner] $temperature]}
}
