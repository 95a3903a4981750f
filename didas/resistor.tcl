# =============================================================================
# resistor.tcl  Resistance and temperature coefficient of res_xhigh_po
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

# Sheet resistance, tc1, tc2 and tnom of the body, and the length, width
# and head terms of a segment's resistance, at a resistor corner.
proc ::didas::resistor::card {corner {folder ""}} {
    variable corners
    if {$corner ni $corners} {
        error "resistor: '$corner' is not a resistor corner of the kit ([join $corners {, }])"
    }
    if {$folder eq ""} { set folder [folder] }

    set parameters [slurp [file join $folder parameters_res_$corner.spice]]
    if {![regexp {sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{([^\}]*)\}} $parameters -> rs]} {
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

    # effective length and width, and the heads
    if {![regexp {sw_poly_head_res\s*=\s*\{([^\}]*)\}} $parameters -> head_factor]} {
        error "resistor: no head factor of the poly resistors in parameters_res_$corner.spice"
    }
    set head_factor [evaluate [string map {corner_factor 1.0} $head_factor] "head factor"]
    set patterns {
        shortening {leff = \{l-([0-9.]+)\}}
        narrowing  {weff = \{w-([0-9.]+)\+2\*sw_polycd\}}
        head       {rhead0 = \{([0-9.]+)/\(weff-[0-9.]+\*max\([0-9.]+-w,0\)\+([0-9.]+)\)\}}
        crowding   {rbody0 = \{sw_sky130_fd_pr__res_xhigh_po_rs\*leff/\(weff-([0-9.]+)\*max\(([0-9.]+)-w,0\)\)\}}
    }
    set geometry {}
    dict for {name pattern} $patterns {
        set values [lrange [regexp -inline $pattern $body] 1 end]
        if {[llength $values] == 0} {
            error "resistor: no $name term of res_xhigh_po in models_resistors.spice"
        }
        dict set geometry $name $values
    }
    lassign [dict get $geometry head] head head_width
    lassign [dict get $geometry crowding] crowding crowding_width
    return [dict create rs $rs tc1 $tc1 tc2 $tc2 tnom $tnom \
                shortening [dict get $geometry shortening] narrowing [dict get $geometry narrowing] \
                head [expr {$head * $head_factor}] head_width $head_width \
                crowding $crowding crowding_width $crowding_width]
}

proc ::didas::resistor::evaluate {text what} {
    if {![regexp {^[-+*/.0-9eE() ]+$} $text] || [catch {expr $text} value]} {
        error "resistor: the $what of the card, '$text', is not a number"
    }
    return $value
}

# ---------------------------------------------------------------- resistance
# One segment at the card's corner: the body of l less the shortening over
# the width less the narrowing, and a head at each end.  Below the crowding
# width the card narrows the body further.  The process term sw_polycd is
# left out, because the card adds it, a few times 1e-9, to widths in um.

proc ::didas::resistor::width {card w} {
    set crowded [expr {[dict get $card crowding] * max([dict get $card crowding_width] - $w, 0.0)}]
    set width [expr {$w - [dict get $card narrowing] - $crowded}]
    if {$width <= 0} {
        error "resistor: a width of $w um leaves no effective width"
    }
    return $width
}

proc ::didas::resistor::heads {card w} {
    expr {2.0 * [dict get $card head] / ([width $card $w] + [dict get $card head_width])}
}

proc ::didas::resistor::segment {card w l} {
    expr {[dict get $card rs] * ($l - [dict get $card shortening]) / [width $card $w] + [heads $card $w]}
}

# The length of one segment of the given resistance
proc ::didas::resistor::length {card w resistance} {
    set body [expr {$resistance - [heads $card $w]}]
    if {$body <= 0} {
        error "resistor: [format %.0f $resistance] ohm is less than the heads of a segment $w um wide"
    }
    expr {$body * [width $card $w] / [dict get $card rs] + [dict get $card shortening]}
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
