# =============================================================================
# dual_refbuf.tcl  Magic layout generator of the top cell
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# design values of the top cell in um
namespace eval ::refbuf {
    set rules [dict merge $rules {
        strap_width    20.00
        strap_gap       3.00
        pad_width      10.00
        pad_gap         2.00
        via_pitch       0.80
        sheet_gap       1.50
        pin_length      2.00
    }]
}

# ---------------------------------------------------------------- vias
# Cuts of one via kind on a pitch inside a box, each with its own landing

proc ::refbuf::via_field {kind x0 y0 x1 y1} {
    set margin 0.3
    set pitch [rule via_pitch]
    set columns [expr {max(1, int(($x1 - $x0 - 2 * $margin) / $pitch) + 1)}]
    set rows    [expr {max(1, int(($y1 - $y0 - 2 * $margin) / $pitch) + 1)}]
    set left   [expr {($x0 + $x1 - ($columns - 1) * $pitch) / 2.0}]
    set bottom [expr {($y0 + $y1 - ($rows - 1) * $pitch) / 2.0}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            $kind [expr {$left + $i * $pitch}] [expr {$bottom + $j * $pitch}]
        }
    }
}

# ---------------------------------------------------------------- arrays
# The fingers of an array stand in columns.  In each column the top plates
# are joined in metal 4 across the gaps into one strip that runs on to the
# output's strap, and the bottom plates lie in one metal 3 sheet with VSS.
# The strap runs along the side of the array that faces the core's ports.

proc ::refbuf::array_shape {count height} {
    lassign [dict get $::refbuf::finger box] bx0 by0 bx1 by1
    set pitch [expr {$by1 - $by0 + [rule cap_gap]}]
    set rows [expr {max(1, min($count, int(($height + [rule cap_gap]) / $pitch)))}]
    set columns [expr {($count + $rows - 1) / $rows}]
    set rows [expr {($count + $columns - 1) / $columns}]
    return [list $columns $rows]
}

# Draws one array; facing is up when its strap lies above it.  Returns the
# box of the fingers.
proc ::refbuf::draw_array {output prefix count columns rows x0 edge facing} {
    variable places
    variable finger
    lassign [dict get $finger box] bx0 by0 bx1 by1
    lassign [dict get $finger top] tx0 ty0 tx1 ty1
    set across [expr {$bx1 - $bx0 + [rule cap_gap]}]
    set pitch  [expr {$by1 - $by0 + [rule cap_gap]}]
    set height [expr {$rows * $pitch - [rule cap_gap]}]
    set sign   [expr {$facing eq "up" ? -1 : 1}]
    set bottom [expr {$facing eq "up" ? $edge - $height : $edge}]

    set i 0
    for {set c 0} {$c < $columns} {incr c} {
        set x [expr {$x0 + $c * $across}]
        set low  ""
        set high ""
        for {set r 0} {$r < $rows && $i < $count} {incr r} {
            incr i
            set y [expr {$facing eq "up" ? $edge - ($r + 1) * $pitch + [rule cap_gap] : $edge + $r * $pitch}]
            lassign [place [dict get $finger name] ${prefix}_$i $x $y $bx0 $by0] ox oy
            dict set places ${prefix}_$i [list $output $i]
            set plate_low  [expr {$oy + $ty0}]
            set plate_high [expr {$oy + $ty1}]
            set low  [expr {$low eq ""  ? $plate_low  : min($low, $plate_low)}]
            set high [expr {$high eq "" ? $plate_high : max($high, $plate_high)}]
            set left  [expr {$ox + $tx0}]
            set right [expr {$ox + $tx1}]
        }
        if {$facing eq "up"} {
            paint_rect m4 $left $low $right [expr {$edge + [rule cap_bus_gap] + 0.5}]
        } else {
            paint_rect m4 $left [expr {$edge - [rule cap_bus_gap] - 0.5}] $right $high
        }
    }
    set right [expr {$x0 + $columns * $across - [rule cap_gap]}]
    return [list $x0 $bottom $right [expr {$bottom + $height}]]
}

# ---------------------------------------------------------------- top cell
# The core stands on the right with its ports on its left side.  The
# decoupling arrays stand left of it, the VREF_OUT array below the ports
# and the VCM array above them, and a channel between the arrays takes the
# lines to the pins on the left edge.  VDD, IBIAS and VREF_IN run in metal
# 2 under the VSS sheet, and VREF_OUT and VCM leave the core in metal 3 and
# rise to their straps in metal 4.

proc ::refbuf::draw_top {sizing library} {
    variable places
    variable finger
    set cell  $::didas::core::top
    set core  $::didas::core::name
    set ports $::didas::core::ports
    read_children $library [list $core]
    start $cell

    # core pins and probes in its own coordinates
    lassign [child_box $core] cx0 cy0 cx1 cy1
    set pin {}
    foreach net $ports {
        dict set pin $net [child_pin $core $net]
    }
    set probes {}
    foreach instance {VREF VCM} {
        foreach probe $::didas::stage::probes {
            dict set probes XCORE_X${instance}_$probe [child_pin $core X${instance}_$probe]
        }
    }
    foreach net [concat {V1_VREF V1_VCM} $::didas::core::probes] {
        dict set probes XCORE_$net [child_pin $core $net]
    }

    # finger and array shapes
    set decoupling [dict get $sizing decoupling]
    set models [lsort -unique [lmap {output entry} $decoupling {list [dict get $entry w] [dict get $entry l]}]]
    if {[llength $models] != 1} {
        error "layout: the decoupling arrays of $cell differ in their fingers"
    }
    set finger [capacitor {*}[lindex $models 0]]
    set band_low  [expr {[lindex [dict get $pin VDD] 1] - [rule strap_gap]}]
    set band_high [expr {[lindex [dict get $pin VCM] 3] + [rule strap_gap]}]
    set strap [rule strap_width]
    set shapes {}
    set width 0.0
    foreach {output prefix terminals} $::didas::core::arrays {
        set count [dict get $decoupling $output fingers]
        set room [expr {$output eq "vcm" ? $cy1 - $band_high - $strap - [rule cap_bus_gap] \
                                          : $band_low - $strap - [rule cap_bus_gap] - $cy0}]
        lassign [array_shape $count $room] columns rows
        dict set shapes $output [list $prefix $count $columns $rows]
        lassign [dict get $finger box] bx0 by0 bx1 by1
        set width [expr {max($width, $columns * ($bx1 - $bx0 + [rule cap_gap]) - [rule cap_gap])}]
    }

    # the core right of the arrays and the corridor
    set corridor [expr {2 * [rule pad_width] + 3 * [rule pad_gap] + [rule sheet_gap] + 1.0}]
    set sheet_right [expr {[rule edge] + $width}]
    set xc [expr {$sheet_right + $corridor}]
    lassign [place $core XCORE $xc 0.0 $cx0 0.0] dx dy
    dict set places CORE [list core]
    foreach net $ports {
        dict set pin $net [moved [dict get $pin $net] $dx $dy]
    }
    dict for {net box} $probes {
        dict set probes $net [moved $box $dx $dy]
    }
    set xc [lindex [dict get $pin VDD] 0]

    # arrays and straps
    set vref_strap [list [expr {$band_low - $strap}] $band_low]
    set vcm_strap  [list $band_high [expr {$band_high + $strap}]]
    set boxes {}
    foreach {output prefix terminals} $::didas::core::arrays {
        lassign [dict get $shapes $output] prefix count columns rows
        if {$output eq "vcm"} {
            set edge [expr {[lindex $vcm_strap 1] + [rule cap_bus_gap]}]
            set facing down
        } else {
            set edge [expr {[lindex $vref_strap 0] - [rule cap_bus_gap]}]
            set facing up
        }
        dict set boxes $output [draw_array $output $prefix $count $columns $rows [rule edge] $edge $facing]
    }

    # VSS sheet under both arrays and the channel, joined to the core's VSS
    set low  [tcl::mathfunc::min {*}[lmap {output box} $boxes {lindex $box 1}]]
    set high [tcl::mathfunc::max {*}[lmap {output box} $boxes {lindex $box 3}]]
    paint_rect m3 0.0 [expr {$low - 0.5}] $sheet_right [expr {$high + 0.5}]
    lassign [dict get $pin VSS] px0 py0 px1 py1
    paint_rect m3 [expr {$sheet_right - 1.0}] $py0 $px1 $py1
    pin VSS 0.0 $py0 [rule pin_length] $py1 metal3 $ports

    # VDD, IBIAS and VREF_IN drop to metal 2 beside the core and run left
    foreach net {VDD IBIAS VREF_IN} {
        lassign [dict get $pin $net] px0 py0 px1 py1
        set xv [expr {$xc - 0.6}]
        paint_rect m3 [expr {$xv - 0.3}] $py0 $px1 $py1
        set ym [expr {($py0 + $py1) / 2.0}]
        set rows [expr {max(1, int(($py1 - $py0 - 0.1) / 0.6))}]
        for {set k 0} {$k < $rows} {incr k} {
            via2 $xv [expr {$ym + ($k - ($rows - 1) / 2.0) * 0.6}]
        }
        paint_rect m2 0.0 $py0 [expr {$xv + 0.14}] $py1
        pin $net 0.0 $py0 [rule pin_length] $py1 metal2 $ports
    }

    # VCM: pad next to the core, rising into its strap
    set pad [rule pad_width]
    lassign [dict get $pin VCM] px0 py0 px1 py1
    set pad_right [expr {$xc - 1.2 - [rule pad_gap]}]
    set pad_left  [expr {$pad_right - $pad}]
    paint_rect m3 $pad_left $py0 $px1 $py1
    paint_rect m3 $pad_left $py0 $pad_right [expr {[lindex $vcm_strap 0] + $pad}]
    via_field via3 $pad_left $py0 $pad_right [expr {[lindex $vcm_strap 0] + $pad}]
    paint_rect m4 $pad_left $py0 $pad_right [lindex $vcm_strap 1]
    paint_rect m4 0.0 [lindex $vcm_strap 0] $pad_right [lindex $vcm_strap 1]
    pin VCM 0.0 [lindex $vcm_strap 0] [rule pin_length] [lindex $vcm_strap 1] metal4 $ports

    # VREF_OUT: pad left of the VCM pad, dropping into its strap
    lassign [dict get $pin VREF_OUT] px0 py0 px1 py1
    set vss_top [lindex [dict get $pin VSS] 3]
    set pad_right [expr {$pad_left - [rule pad_gap]}]
    set pad_left  [expr {$pad_right - $pad}]
    paint_rect m3 $pad_left $py0 $px1 $py1
    set pad_low [expr {$vss_top + 0.6}]
    paint_rect m3 $pad_left $pad_low $pad_right $py1
    via_field via3 $pad_left $pad_low $pad_right $py1
    paint_rect m4 $pad_left [lindex $vref_strap 0] $pad_right $py1
    paint_rect m4 0.0 [lindex $vref_strap 0] $pad_right [lindex $vref_strap 1]
    pin VREF_OUT 0.0 [lindex $vref_strap 0] [rule pin_length] [lindex $vref_strap 1] metal4 $ports
    if {$pad_left < $sheet_right + [rule sheet_gap]} {
        error "layout: the corridor of $cell is too narrow for its pads"
    }

    # probes of both stages and the divider, labelled in the top cell
    dict for {net box} $probes {
        lassign $box x0 y0 x1 y1
        paint_rect m2 $x0 $y0 $x1 $y1
        pin $net $x0 $y0 $x1 $y1 metal2 {}
    }

    check_placed [::didas::core::top_instances $sizing]
    set right [expr {$xc + $cx1 - $cx0}]
    set bottom [expr {min($cy0, $low - 0.5 - [rule edge])}]
    set top    [expr {max($cy1, $high + 0.5 + [rule edge])}]
    return [list 0 $bottom $right $top]
}

# ---------------------------------------------------------------- main

proc ::refbuf::main {} {
    set usage "REFBUF_SIZING=FILE REFBUF_LIBRARY=FOLDER REFBUF_GDS=FILE magic -dnull -noconsole -rcfile MAGICRC dual_refbuf.tcl"
    set library [setting REFBUF_LIBRARY $usage]
    set sizing [read_sizing $::refbuf::script $usage]
    write $::didas::core::top [draw_top $sizing $library]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
