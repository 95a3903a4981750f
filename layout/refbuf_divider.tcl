# =============================================================================
# refbuf_divider.tcl  Magic layout generator of the VCM divider
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# design values of the divider in um
namespace eval ::refbuf {
    set rules [dict merge $rules {
        ring_clearance  0.70
        ring_side_gap   1.00
        bus_gap         1.00
        bus_pitch       1.00
        bus_width       0.50
        stub_inset      0.25
        pin_gap         1.00
    }]
}

# ---------------------------------------------------------------- chains
# Every chain runs as a zigzag: a member with an odd index has its high end
# at the top, so that the jumper from member k to member k + 1 lies at the
# bottom for odd k and at the top for even k.  The upper and lower halves
# alternate, so their jumpers overlap at both ends and need two metals: the
# upper half jumps in metal 1 at the bottom and in metal 2 at the top, the
# lower half the other way round.  Metal 1 and metal 2 have one sheet
# resistance, so both halves get jumpers of the same length and value.

proc ::refbuf::jumper_layer {role end} {
    switch -- $role {
        upper { return [expr {$end eq "bottom" ? "m1" : "m2"}] }
        lower { return [expr {$end eq "bottom" ? "m2" : "m1"}] }
        default { return m1 }
    }
}

# Ends of every net: net -> list of {end position role}
proc ::refbuf::divider_ends {divider slots} {
    set ends {}
    set position 0
    foreach slot $slots {
        lassign $slot role index
        lassign [::didas::core::segment_terminals $divider $role $index] high low
        set upward [expr {$index % 2 == 1}]
        dict lappend ends $high [list [expr {$upward ? "top" : "bottom"}] $position $role]
        dict lappend ends $low  [list [expr {$upward ? "bottom" : "top"}] $position $role]
        incr position
    }
    return $ends
}

# Sorts the nets of the row: chain nets join by jumpers, MID and the load's
# link across the row by buses in metal 3, the dummies and the load's foot
# strap to the ring, and the lower half's foot takes a bus to the ring.
# Returns jumpers, straps, buses (end -> nets, from the row outwards) and
# bus_ends (net -> places).

proc ::refbuf::divider_routes {ends slots} {
    set count [llength $slots]
    set dummy [lmap slot $slots {expr {[lindex $slot 0] eq "dummy"}}]
    set buses {top {} bottom {}}
    set bus_ends {}
    set jumpers {}
    set straps {}
    dict for {net list} $ends {
        if {$net in {TOP LOAD}} {
            if {[llength $list] != 1 || [lindex $list 0 0] ne "top"} {
                error "layout: the divider's $net end is not at the top of the row"
            }
            continue
        }
        if {$net eq "VSS"} {
            foreach item $list {
                lassign $item end position
                set left  [expr {$position > 0 && [lindex $dummy [expr {$position - 1}]]}]
                set right [expr {$position < $count - 1 && [lindex $dummy [expr {$position + 1}]]}]
                if {[lindex $dummy $position] || $left || $right} {
                    lappend straps [list $end $position]
                } elseif {$end eq "top"} {
                    if {![dict exists $bus_ends VSS]} { dict lappend buses top VSS }
                    dict lappend bus_ends VSS $position
                } else {
                    error "layout: the divider's VSS end at place $position is not at the top of the row"
                }
            }
            continue
        }
        set sides [lsort -unique [lmap item $list {lindex $item 0}]]
        if {[llength $sides] != 1} {
            error "layout: net $net of the divider has ends at both ends of the row"
        }
        set positions [lsort -integer [lmap item $list {lindex $item 1}]]
        set role [lindex $list 0 2]
        if {$net eq "MID" || ($role eq "load" && [lindex $positions end] - [lindex $positions 0] > 1)} {
            dict lappend buses $sides $net
            dict set bus_ends $net $positions
        } else {
            lappend jumpers [list $net $sides $positions [jumper_layer $role $sides]]
        }
    }
    foreach end {top bottom} {
        dict set buses $end [lsort -command ::refbuf::bus_order [dict get $buses $end]]
    }
    if {"MID" ni [dict get $buses top]} {
        error "layout: the divider's MID ends are not at the top of the row"
    }
    return [dict create jumpers $jumpers straps $straps buses $buses bus_ends $bus_ends]
}

# Buses from the row outwards: VSS, MID, then the load's own link
proc ::refbuf::bus_order {a b} {
    set ranks {VSS 0 MID 1}
    set first  [expr {[dict exists $ranks $a] ? [dict get $ranks $a] : 2}]
    set second [expr {[dict exists $ranks $b] ? [dict get $ranks $b] : 2}]
    return [expr {$first - $second}]
}

# ---------------------------------------------------------------- divider

proc ::refbuf::draw_divider {sizing} {
    variable places
    set cell refbuf_divider
    start $cell
    set divider [dict get $sizing core divider]
    set slots   [::didas::core::divider_row $divider]
    set count   [llength $slots]
    set segment [segment [dict get $divider model] [dict get $divider w] [dict get $divider l]]
    lassign [dict get $segment box] sx0 sy0 sx1 sy1
    lassign [dict get $segment top] tx0 ty0 tx1 ty1
    lassign [dict get $segment bottom] bx0 by0 bx1 by1
    set pitch       [expr {[dict get $divider w] + [rule segment_gap]}]
    set jumper_half [expr {[rule jumper_width] / 2.0}]
    set bus_half    [expr {[rule bus_width] / 2.0}]
    set inset       [rule stub_inset]

    # jumpers, straps to the ring and buses of every net
    set ends [divider_ends $divider $slots]
    set routes [divider_routes $ends $slots]
    dict with routes {}

    # heights from the bottom edge up
    set below [llength [dict get $buses bottom]]
    set y [rule edge]
    set bus_y {}
    for {set k [expr {$below - 1}]} {$k >= 0} {incr k -1} {
        dict set bus_y [lindex [dict get $buses bottom] $k] [expr {$y + $bus_half}]
        set y [expr {$y + [rule bus_pitch]}]
    }
    if {$below > 0} { set y [expr {$y - [rule bus_pitch] + 2 * $bus_half + [rule bus_gap]}] }
    set ring_bottom $y
    set track_bottom [expr {$ring_bottom + [rule tap_height] + [rule ring_clearance] + $jumper_half}]
    set pad_bottom   [expr {$track_bottom + $jumper_half + [rule jumper_gap]}]
    set origin_y     [expr {$pad_bottom - $by0}]
    set pad_top      [expr {$origin_y + $ty1}]
    set track_top    [expr {$pad_top + [rule jumper_gap] + $jumper_half}]
    set ring_top     [expr {$track_top + $jumper_half + [rule ring_clearance] + [rule tap_height]}]
    set y [expr {$ring_top + [rule bus_gap] + $bus_half}]
    foreach net [dict get $buses top] {
        dict set bus_y $net $y
        set y [expr {$y + [rule bus_pitch]}]
    }
    set top [expr {$y - [rule bus_pitch] + $bus_half + [rule edge]}]

    # segments, dummies at both ends
    set half_width [expr {($sx1 - $sx0) / 2.0}]
    set ring_left  [rule edge]
    set first_x    [expr {$ring_left + [rule ring_width] + [rule ring_side_gap] + $half_width}]
    set xs {}
    foreach slot $slots {
        lassign $slot role index
        set x [expr {$first_x + [llength $xs] * $pitch}]
        lappend xs $x
        set name R[string toupper $role]_$index
        place [dict get $segment name] $name $x $origin_y 0 0
        dict set places $name [list $role $index $x]
    }
    set ring_right [expr {[lindex $xs end] + $half_width + [rule ring_side_gap]}]
    set ring_middle [expr {$ring_right + [rule ring_width] / 2.0}]

    # substrate ring
    set ring_outer [expr {$ring_right + [rule ring_width]}]
    tap_strip n $ring_left $ring_bottom $ring_outer [expr {$ring_bottom + [rule tap_height]}]
    tap_strip n $ring_left [expr {$ring_top - [rule tap_height]}] $ring_outer $ring_top
    tap_strip n $ring_left $ring_bottom [expr {$ring_left + [rule ring_width]}] $ring_top
    tap_strip n $ring_right $ring_bottom $ring_outer $ring_top
    set ring_top_middle [expr {$ring_top - [rule tap_height] / 2.0}]

    # pad geometry at each end: pad edge, via point, track, direction
    set geometry [dict create \
        top    [list $pad_top    [expr {$pad_top - $inset}]    $track_top    1] \
        bottom [list $pad_bottom [expr {$pad_bottom + $inset}] $track_bottom -1]]

    # jumpers inside each chain
    foreach jumper $jumpers {
        lassign $jumper net end positions layer
        lassign [dict get $geometry $end] edge_y via_y track sign
        set x0 [lindex $xs [lindex $positions 0]]
        set x1 [lindex $xs [lindex $positions end]]
        foreach x [list $x0 $x1] {
            if {$layer eq "m1"} {
                paint_rect m1 [expr {$x - $jumper_half}] [expr {min($edge_y - $sign * 0.1, $track)}] \
                    [expr {$x + $jumper_half}] [expr {max($edge_y - $sign * 0.1, $track)}]
            } else {
                via1 $x $via_y
                paint_rect m2 [expr {$x - $jumper_half}] [expr {min($via_y, $track)}] \
                    [expr {$x + $jumper_half}] [expr {max($via_y, $track)}]
            }
        }
        paint_rect $layer [expr {$x0 - $jumper_half}] [expr {$track - $jumper_half}] [expr {$x1 + $jumper_half}] [expr {$track + $jumper_half}]
    }

    # dummies and the load's far end strapped to the ring in metal 1
    foreach strap $straps {
        lassign $strap end position
        if {$end eq "top"} {
            set pad [list [expr {$origin_y + $ty0}] [expr {$origin_y + $ty1}]]
        } else {
            set pad [list [expr {$origin_y + $by0}] [expr {$origin_y + $by1}]]
        }
        set x [lindex $xs $position]
        if {$position < $count / 2} {
            set reach [expr {$ring_left + [rule ring_width] / 2.0}]
        } else {
            set reach $ring_middle
        }
        paint_rect m1 [expr {min($x, $reach) - 0.2}] [lindex $pad 0] [expr {max($x, $reach) + 0.2}] [lindex $pad 1]
    }

    # buses in metal 3, reached by metal 2 stubs from the pads
    set stub [expr {[rule stub_width] / 2.0}]
    set bus_span {}
    foreach end {top bottom} {
        lassign [dict get $geometry $end] edge_y via_y
        foreach net [dict get $buses $end] {
            set y [dict get $bus_y $net]
            set span {}
            foreach position [dict get $bus_ends $net] {
                set x [lindex $xs $position]
                lappend span $x
                via1 $x $via_y
                paint_rect m2 [expr {$x - $stub}] [expr {min($via_y, $y)}] [expr {$x + $stub}] [expr {max($via_y, $y)}]
                via2 $x $y
            }
            if {$net eq "VSS"} { lappend span $ring_middle }
            dict set bus_span $net [list [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span]]
        }
    }

    # the top VSS bus lands on the ring
    if {[dict exists $bus_y VSS]} {
        set y [dict get $bus_y VSS]
        via1 $ring_middle $ring_top_middle
        paint_rect m2 [expr {$ring_middle - $stub}] $ring_top_middle [expr {$ring_middle + $stub}] $y
        via2 $ring_middle $y
    }

    # bypass capacitors right of the ring, top plates onto the MID bus
    lassign [draw_bypass $sizing [expr {$ring_outer + [rule cap_gap]}] $ring_bottom $ring_top \
                 $ring_middle [dict get $bus_y MID]] cap_right center
    dict set bus_span MID [list [lindex [dict get $bus_span MID] 0] $center]

    dict for {net span} $bus_span {
        set y [dict get $bus_y $net]
        paint_rect m3 [expr {[lindex $span 0] - 0.2}] [expr {$y - $bus_half}] [expr {[lindex $span 1] + 0.2}] [expr {$y + $bus_half}]
    }

    # pins on metal 2 at the top edge
    set ports $::didas::core::divider_ports
    set pin_top [expr {$top - 0.3}]
    set pins [dict create \
        TOP  [list [lindex $xs [lindex [dict get $ends TOP] 0 1]] $pad_top] \
        LOAD [list [lindex $xs [lindex [dict get $ends LOAD] 0 1]] $pad_top] \
        VSS  [list $ring_middle [expr {[dict exists $bus_y VSS] ? [dict get $bus_y VSS] : $ring_top_middle}]] \
        MID  [list [expr {$ring_outer + [rule pin_gap]}] [dict get $bus_y MID]]]
    foreach net $ports {
        lassign [dict get $pins $net] x y
        if {$net in {TOP LOAD}} {
            set y [expr {$y - $inset}]
            via1 $x $y
        } elseif {$net eq "MID"} {
            via2 $x $y
        } elseif {![dict exists $bus_y VSS]} {
            via1 $x $y
        }
        paint_rect m2 [expr {$x - $stub}] $y [expr {$x + $stub}] [expr {$pin_top + 0.19}]
        pin $net [expr {$x - $stub}] [expr {$pin_top - 0.1}] [expr {$x + $stub}] [expr {$pin_top + 0.19}] metal2 $ports
    }

    check_placed [::didas::core::divider_instances $sizing]
    check_centroids
    return [list 0 0 [expr {$cap_right + [rule edge]}] $top]
}

# Both halves of the divider have one centroid, within one grid step.
proc ::refbuf::check_centroids {} {
    variable places
    variable grid
    foreach role {upper lower load} {
        set sum 0.0
        set n 0
        dict for {name place} $places {
            if {[lindex $place 0] eq $role} {
                set sum [expr {$sum + [lindex $place 2]}]
                incr n
            }
        }
        set centroid($role) [expr {$sum / $n}]
    }
    if {abs($centroid(upper) - $centroid(lower)) > 1.0 / $grid} {
        error "layout: the divider halves have centroids at x $centroid(upper) and $centroid(lower) um"
    }
    if {abs($centroid(load) - $centroid(upper)) > 1.0 / $grid} {
        error "layout: the matching load has its centroid at x $centroid(load) um, the halves at $centroid(upper) um"
    }
}

# ---------------------------------------------------------------- bypass
# Capacitors in columns right of the ring, as many rows as the ring is
# high.  The bottom plates join in metal 3 and land on the ring; the top
# plates of each column rise in metal 4 to the MID bus.  Returns the right
# edge and the centre of the last column.

proc ::refbuf::draw_bypass {sizing left bottom top ring mid} {
    variable places
    set bypass [dict get $sizing core bypass]
    set cap [capacitor [dict get $bypass w] [dict get $bypass l]]
    lassign [dict get $cap box] cx0 cy0 cx1 cy1
    lassign [dict get $cap plate] px0 py0 px1 py1
    set width  [expr {$cx1 - $cx0}]
    set height [expr {$cy1 - $cy0}]
    set gap    [rule cap_gap]
    set rows   [expr {max(1, int(($top - $bottom + $gap) / ($height + $gap)))}]

    set columns {}
    for {set i 0} {$i < [dict get $bypass fingers]} {incr i} {
        set column [expr {$i / $rows}]
        set x [expr {$left + $column * ($width + $gap)}]
        set y [expr {$top - ($i % $rows + 1) * $height - ($i % $rows) * $gap}]
        lassign [place [dict get $cap name] BYPASS_[expr {$i + 1}] $x $y $cx0 $cy0] ox oy
        dict set places BYPASS_[expr {$i + 1}] [list bypass [expr {$i + 1}]]
        dict lappend columns $column [list [expr {$ox + ($px0 + $px1) / 2.0}] \
            [expr {$oy + ($py0 + $py1) / 2.0}] [expr {$oy + $py1}]]
    }

    # bottom plates joined down each column, top plates up to the MID bus
    set first [lindex [dict get $columns 0] 0 1]
    dict for {column plates} $columns {
        lassign [lindex $plates end] center middle plate_top
        paint_rect m3 [expr {$center - 0.5}] [expr {$middle - 0.5}] [expr {$center + 0.5}] [expr {$first + 0.5}]
        paint_rect m4 [expr {$center - 1.0}] [expr {$plate_top - 1.0}] [expr {$center + 1.0}] [expr {$mid + 0.23}]
        via3 $center $mid
    }

    # bottom plates to the ring
    paint_rect m3 [expr {$ring - 0.2}] [expr {$first - 0.5}] $center [expr {$first + 0.5}]
    via1 $ring $first
    via2 $ring $first

    set count [dict size $columns]
    return [list [expr {$left + $count * $width + ($count - 1) * $gap}] $center]
}

# ---------------------------------------------------------------- main

proc ::refbuf::main {} {
    set usage "REFBUF_SIZING=FILE REFBUF_GDS=FILE magic -dnull -noconsole -rcfile MAGICRC refbuf_divider.tcl"
    set sizing [read_sizing $::refbuf::script $usage]
    write refbuf_divider [draw_divider $sizing]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
