# =============================================================================
# resistor.test  Temperature coefficient of res_xhigh_po
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work   [file join $root build tests resistor]
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
file delete -force $work
file mkdir $work

proc flat {temperature} {
    global root work models
    set folder [file join $work $temperature]
    file mkdir $folder
    set channel [open [file join $root tests cases resistor_flat.sp] r]
    set text [string map [list @MODELS@ $models @CORNER@ tt @TEMP@ $temperature] [read $channel]]
    close $channel
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    dict get [::didas::measure::parse [::didas::measure::ngspice $deck $folder] resistance_kohm] resistance_kohm
}

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# A card with the lines that the reader looks for, for the garbled cases.
proc card_folder {name parameters model} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $folder parameters_res_nom.spice] w]
    puts $channel $parameters
    close $channel
    set channel [open [file join $folder models_resistors.spice] w]
    puts $channel ".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1\n$model\n.ends sky130_fd_pr__res_xhigh_po"
    close $channel
    return $folder
}

# ---------------------------------------------------------------- the card
# tc1 = -1.47e-3 - 5e-7 x rs, with rs = 2000 + corner_factor x (0, 300, -300).

test resistor-1.1 {tc1 and tc2 of the body at the three resistor corners} -body {
    set result {}
    foreach corner {nom high low} {
        set card [::didas::resistor::card $corner]
        lappend result [format "%.0f %.3e %.1e %g" [dict get $card rs] [dict get $card tc1] \
                            [dict get $card tc2] [dict get $card tnom]]
    }
    set result
} -result {{2000 -2.470e-03 2.7e-06 25} {2300 -2.620e-03 2.7e-06 25} {1700 -2.320e-03 2.7e-06 25}}

test resistor-1.2 {the factor at -40 C and 125 C against the hand figure} -body {
    set card [::didas::resistor::card nom]
    list [near [::didas::resistor::factor $card -40] [expr {1 + 2.47e-3 * 65 + 2.7e-6 * 65 * 65}] 1e-9] \
         [near [::didas::resistor::factor $card 125] [expr {1 - 2.47e-3 * 100 + 2.7e-6 * 100 * 100}] 1e-9] \
         [::didas::resistor::factor $card 25]
} -result {1 1 1.0}

test resistor-1.3 {a resistor corner that is not in the kit fails} -body {
    ::didas::resistor::card nokit
} -returnCodes error -match glob -result {*'nokit' is not a resistor corner*}

test resistor-1.4 {a missing model file fails} -body {
    ::didas::resistor::card nom [file join $work none]
} -returnCodes error -match glob -result {*cannot read model file*}

test resistor-1.5 {a card without the sheet resistance fails} -body {
    ::didas::resistor::card nom [card_folder nosheet ".param other = 1" \
        ".model resbody r tc1 = {-1e-3} tc2 = 1e-6 tnom = 25"]
} -returnCodes error -match glob -result {*no sheet resistance*}

test resistor-1.6 {a garbled tc1 fails} -body {
    ::didas::resistor::card nom [card_folder garbled \
        ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0}" \
        ".model resbody r tc1 = {-1e-3*unknown_parameter} tc2 = 1e-6 tnom = 25"]
} -returnCodes error -match glob -result {*tc1 of the card*is not a number*}

test resistor-1.7 {a body model without tc2 fails} -body {
    ::didas::resistor::card nom [card_folder notc2 \
        ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0}" \
        ".model resbody r tc1 = {-1e-3} tnom = 25"]
} -returnCodes error -match glob -result {*no tc1, tc2 and tnom*}

test resistor-1.8 {a temperature that is not a number fails} -body {
    ::didas::resistor::factor [::didas::resistor::card nom] hot
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- the gap
# ngspice gives the same resistance at every temperature; the card moves it
# by about +17 % at -40 C and -22 % at 125 C.

test resistor-2.1 {ngspice is flat over temperature, the card is not} -body {
    set cold [flat -40]
    set room [flat 27]
    set hot  [flat 125]
    set card [::didas::resistor::card nom]
    puts [format "res_xhigh_po 0.35 x 50 um at tt: ngspice %.2f, %.2f, %.2f kohm; card %.2f, %.2f, %.2f kohm at -40, 27, 125 C" \
              $cold $room $hot [expr {$room * [::didas::resistor::factor $card -40]}] \
              [expr {$room * [::didas::resistor::factor $card 27]}] \
              [expr {$room * [::didas::resistor::factor $card 125]}]]
    list [near $cold $room 1e-3] [near $hot $room 1e-3] \
         [near [::didas::resistor::at $room nom -40] [expr {$room * 1.1720}] 1e-3] \
         [near [::didas::resistor::at $room nom 125] [expr {$room * 0.7800}] 1e-3]
} -result {1 1 1 1}

# ---------------------------------------------------------------- resistance
# By hand, 0.35 x 50 um: the body is narrowed to 0.35 - 0.056 - 0.0672 x
# (0.69 - 0.35) = 0.2712 um, 2000 x (50 - 0.0592) / 0.2712 = 368,360 ohm,
# and two heads of 188.2 / (0.2712 + 1.41) = 112 ohm give 368.58 kohm.

test resistor-3.1 {one segment from the card agrees with ngspice within 0.1 % and with the hand figure} -body {
    set card [::didas::resistor::card nom]
    set resistance [::didas::resistor::segment $card 0.35 50]
    list [near $resistance [expr {1e3 * [flat 27]}] 1e-3] [near $resistance 368.58e3 1e-3]
} -result {1 1}

test resistor-3.2 {the length of a resistance gives that resistance back} -body {
    set card [::didas::resistor::card nom]
    set result {}
    foreach width {0.35 0.69 1.41} {
        set length [::didas::resistor::length $card $width 142857.0]
        lappend result [near [::didas::resistor::segment $card $width $length] 142857.0 1e-9]
    }
    set result
} -result {1 1 1}

test resistor-3.3 {a resistance below the heads has no length} -body {
    ::didas::resistor::length [::didas::resistor::card nom] 0.35 200.0
} -returnCodes error -result {resistor: 200 ohm is less than the heads of a segment 0.35 um wide}

test resistor-3.4 {a card without the head term fails} -body {
    ::didas::resistor::card nom [card_folder nohead \
        ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0}\n.param sw_poly_head_res = {1.0}" \
        ".param leff = {l-0.0592}\n+ weff = {w-0.056+2*sw_polycd}\n.model resbody r tc1 = {-1e-3} tc2 = 1e-6 tnom = 25"]
} -returnCodes error -result {resistor: no head term of res_xhigh_po in models_resistors.spice}

test resistor-3.5 {a card without the head factor fails} -body {
    ::didas::resistor::card nom [card_folder nofactor \
        ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0}" \
        ".model resbody r tc1 = {-1e-3} tc2 = 1e-6 tnom = 25"]
} -returnCodes error -result {resistor: no head factor of the poly resistors in parameters_res_nom.spice}

cleanupTests
