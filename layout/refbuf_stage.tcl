# =============================================================================
# refbuf_stage.tcl  Magic layout generator of one replica buffer stage
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# ---------------------------------------------------------------- floorplan

proc ::refbuf::count {sizing stage role} {
    return [dict get $sizing stages $stage devices $role fingers]
}

# Sections from bottom to top, each packed into bands of the width given:
# the NMOS devices, the input pair in its own well on the net of its bulk,
# closed by a tap ring, with a dummy at each end of every row, and the
# other PMOS devices.
proc ::refbuf::floorplan {sizing stage width} {
    set devices  [dict get $sizing stages $stage devices]
    set topology [::didas::stage::topology_of $devices]
    foreach role [::didas::stage::roles] {
        set c($role) [count $sizing $stage $role]
    }
    set pair_well [lindex [dict get $topology pair_fb] 3]
    if {[lindex [dict get $topology pair_in] 3] ne $pair_well} {
        error "layout: the input pair has its bulk on two nets"
    }

    set sections [list \
        [dict create kind n groups [list \
            [matched [dict create n4 $c(n4) n3 $c(n3)]] \
            [line {bias_in bias_p bias_pc}] \
            [matched [dict create n2 $c(n2) n1 $c(n1)]] \
            [matched [dict create cas2 $c(cas2) cas1 $c(cas1)]] \
            [line {bias_castop bias_casbot bias_ncdiode}] \
            [matched [dict create sink_fb $c(sink_fb) sink_in $c(sink_in) \
                                  load_fb $c(load_fb) load_in $c(load_in)]] \
            [matched [dict create ncas_fb $c(ncas_fb) ncas_in $c(ncas_in)]]]] \
        [dict create kind p supply $pair_well ring 1 groups [list \
            [matched [dict create pair_fb $c(pair_fb) pair_in $c(pair_in)] \
                 {{dummy pair_fb} {dummy pair_in}}]]] \
        [dict create kind p groups [list \
            [matched [dict create mirror_ref $c(mirror_ref) mirror_out $c(mirror_out)]] \
            [matched [dict create pcas_ref $c(pcas_ref) pcas_out $c(pcas_out)]] \
            [matched [dict create tail $c(tail)]] \
            [line {bias_pdiode bias_nc bias_cas bias_pcdiode}]]]]
    return [concat {*}[lmap section $sections {pack_section $devices $topology $section $width}]]
}

# ---------------------------------------------------------------- capacitors
# An array of as many columns as the rows are wide.  In every row the
# bottom plates join in metal 3 and run to the VSS spine, and the top plates
# rise in metal 4 to a bus above the row that drops onto the G spine.  The
# top row may be short, and the place right of its last finger is returned
# for the filter.

# Columns and rows of the array in the width given, and its size
proc ::refbuf::capacitor_array {device width} {
    lassign [dict get [capacitor [dict get $device w] [dict get $device l]] box] bx0 by0 bx1 by1
    set count   [dict get $device fingers]
    set columns [expr {max(1, int(($width + [rule cap_gap]) / ($bx1 - $bx0 + [rule cap_gap])))}]
    set rows    [expr {($count + $columns - 1) / $columns}]
    set columns [expr {($count + $rows - 1) / $rows}]
    set pitch   [expr {$by1 - $by0 + [rule cap_bus_gap] + [rule cap_bus_width] + [rule cap_gap]}]
    return [list $columns $rows [expr {$columns * ($bx1 - $bx0 + [rule cap_gap]) - [rule cap_gap]}] \
                [expr {$rows * $pitch - [rule cap_gap]}]]
}

proc ::refbuf::draw_capacitors {sizing stage y0 xstart width spines} {
    variable places
    set device [dict get $sizing stages $stage devices comp]
    set cell [capacitor [dict get $device w] [dict get $device l]]
    lassign [dict get $cell box] bx0 by0 bx1 by1
    lassign [dict get $cell plate] px0 py0 px1 py1
    lassign [::didas::stage::terminals comp] top_net bottom_net
    set count [dict get $device fingers]
    lassign [capacitor_array $device $width] columns rows

    set half [expr {[rule cap_bus_width] / 2.0}]
    set xs [dict get $spines $bottom_net]
    set xg [dict get $spines $top_net]
    set y $y0
    set right $xstart
    for {set r 0} {$r < $rows} {incr r} {
        set x $xstart
        set plates {}
        for {set k 0} {$k < $columns && $r * $columns + $k < $count} {incr k} {
            set i [expr {$r * $columns + $k + 1}]
            lassign [place [dict get $cell name] COMP_$i $x $y $bx0 $by0] ox oy
            dict set places COMP_$i [list comp $i]
            lappend plates [list [expr {$ox + $px0}] [expr {$oy + $py0}] [expr {$ox + $px1}] [expr {$oy + $py1}]]
            set edge [expr {$ox + $bx1}]
            set x [expr {$edge + [rule cap_gap]}]
        }
        set right [expr {max($right, $edge)}]

        # bottom plates to the VSS spine
        set middle [expr {$y + ($by1 - $by0) / 2.0}]
        paint_rect m3 [expr {$xs - 0.2}] [expr {$middle - 0.5}] [expr {$edge - 0.5}] [expr {$middle + 0.5}]
        via2 $xs $middle
        spine_reach $bottom_net $middle

        # top plates to the G spine
        set bus [expr {$y + $by1 - $by0 + [rule cap_bus_gap] + $half}]
        foreach plate $plates {
            lassign $plate x0 y0p x1 y1p
            set xc [expr {($x0 + $x1) / 2.0}]
            paint_rect m4 [expr {$xc - 1.0}] [expr {$y1p - 1.0}] [expr {$xc + 1.0}] $bus
        }
        set last [lindex $plates end]
        paint_rect m4 [expr {$xg - 0.3}] [expr {$bus - $half}] \
            [expr {([lindex $last 0] + [lindex $last 2]) / 2.0 + 1.0}] [expr {$bus + $half}]
        via3 $xg $bus
        set drop [expr {$bus - 1.0}]
        paint_rect m3 [expr {$xg - 0.23}] [expr {$drop - 0.19}] [expr {$xg + 0.23}] $bus
        via2 $xg $drop
        spine_reach $top_net $drop

        set top [expr {$bus + $half}]
        set row $y
        set y [expr {$top + [rule cap_gap]}]
    }
    return [dict create top $top right $right free [list [expr {$edge + [rule cap_gap]}] $row]]
}

# ---------------------------------------------------------------- filter
# The segments stand side by side in the top row of the capacitor array,
# right of its last finger, as a zigzag chain jumped in metal 1: segment k
# has its high end at the top for odd k, so the jumper from k to k + 1 lies
# at the bottom for odd k and at the top for even k.  IBIAS leaves the
# first segment's top pad at the level of the top jumpers, and NB leaves the
# last segment's free pad on an outer line beyond the jumpers of its end.
# Both run left in metal 1 under the capacitors, where no via2 is needed,
# and rise onto their spines by a via1.  Returns the right edge and the top.

proc ::refbuf::draw_filter {devices left bottom spines} {
    variable places
    set filter [dict get $devices filter]
    set count  [dict get $filter fingers]
    set cell   [segment [dict get $filter model] [dict get $filter w] [dict get $filter l]]
    lassign [dict get $cell box] sx0 sy0 sx1 sy1
    lassign [dict get $cell top] tx0 ty0 tx1 ty1
    lassign [dict get $cell bottom] bx0 by0 bx1 by1
    set pitch [expr {[dict get $filter w] + [rule segment_gap]}]
    set half  [expr {[rule jumper_width] / 2.0}]
    set step  [expr {[rule jumper_width] + [rule jumper_gap]}]

    # heights from the bottom up: outer line, jumpers, pads, jumpers, outer line
    set level(bottom_outer) [expr {$bottom + $half}]
    set level(bottom)       [expr {$level(bottom_outer) + $step}]
    set origin              [expr {$level(bottom) + $half + [rule jumper_gap] - $by0}]
    set pad(bottom)         [expr {$origin + $by0}]
    set pad(top)            [expr {$origin + $ty1}]
    set level(top)          [expr {$pad(top) + [rule jumper_gap] + $half}]
    set level(top_outer)    [expr {$level(top) + $step}]

    # segments
    set xs {}
    for {set i 1} {$i <= $count} {incr i} {
        set x [expr {$left + ($sx1 - $sx0) / 2.0 + ($i - 1) * $pitch}]
        lappend xs $x
        place [dict get $cell name] FILTER_$i $x $origin 0 0
        dict set places FILTER_$i [list filter $i]
    }

    # a jumper overlaps the pad by 0.1
    set reach(top)    [expr {$pad(top) - 0.1}]
    set reach(bottom) [expr {$pad(bottom) + 0.1}]

    # jumpers
    for {set k 1} {$k < $count} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        rise $x0 $reach($end) $level($end)
        rise $x1 $reach($end) $level($end)
        paint_rect m1 [expr {$x0 - $half}] [expr {$level($end) - $half}] \
            [expr {$x1 + $half}] [expr {$level($end) + $half}]
    }

    # both ends to their spines
    set last [expr {$count % 2 ? "bottom" : "top"}]
    set ends [list IBIAS [lindex $xs 0] top $level(top) \
                   $::didas::stage::filter_net [lindex $xs end] $last $level(${last}_outer)]
    foreach {net x end line} $ends {
        rise $x $reach($end) $line
        set spine [dict get $spines $net]
        paint_rect m1 [expr {$spine - 0.2}] [expr {$line - $half}] [expr {$x + $half}] [expr {$line + $half}]
        via1 $spine $line
        spine_reach $net $line
    }
    return [list [expr {[lindex $xs end] + max($half, ($sx1 - $sx0) / 2.0)}] [expr {$level(top_outer) + $half}]]
}

# Vertical metal 1 of the jumper width at x between two heights
proc ::refbuf::rise {x from to} {
    set half [expr {[rule jumper_width] / 2.0}]
    paint_rect m1 [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]
}

# ---------------------------------------------------------------- stage
# The width of the rows is chosen among steps from three of the widest
# fingers to three times the side of the square of the device area, as the
# one whose estimated cell has the smallest area times the square root of
# its aspect ratio.

proc ::refbuf::stage_plan {sizing stage xstart} {
    set devices  [dict get $sizing stages $stage devices]
    set topology [::didas::stage::topology_of $devices]
    set square   [square_width $devices]
    set least    0.0
    dict for {role device} $devices {
        if {$role ni {comp filter}} {
            set cell [finger [dict get $device model] [dict get $device w] [dict get $device l]]
            set least [expr {max($least, 3 * ([dict get $cell right] - [dict get $cell left] + [rule finger_gap]))}]
        }
    }

    set best ""
    for {set width $least} {$width <= 3.0 * $square} {set width [expr {$width * 1.05}]} {
        set plan [floorplan $sizing $stage $width]
        set height [expr {2 * [rule edge] + [rule well_gap] + 2 * [rule well_margin] + [rule well_space] + [rule cap_gap]}]
        set right 0.0
        foreach band $plan {
            set height [expr {$height + [band_height $devices $topology $band]}]
            lassign [band_rows $devices $topology $band 0.0] lines pitch band_right
            set right [expr {max($right, $band_right)}]
        }
        lassign [capacitor_array [dict get $devices comp] [expr {max($width, $right)}]] columns rows cap_width cap_height
        set right  [expr {max($right, $cap_width)}]
        set height [expr {$height + $cap_height}]
        set across [expr {$xstart + $right + [rule edge]}]
        set aspect [expr {max($across, $height) / min($across, $height)}]
        set score  [expr {$across * $height * sqrt($aspect)}]
        if {$best eq "" || $score < [lindex $best 0]} {
            set best [list $score $width $plan]
        }
    }
    return [lrange $best 1 2]
}

proc ::refbuf::draw_stage {sizing stage} {
    start $stage
    set devices [dict get $sizing stages $stage devices]
    set topology [::didas::stage::topology_of $devices]
    set order [spine_order $topology]
    lassign [spines $order] spines xstart
    lassign [stage_plan $sizing $stage $xstart] width plan

    lassign [draw_bands $devices $topology $plan [rule edge] $xstart $spines] y right

    # compensation capacitors
    set drawn [draw_capacitors $sizing $stage [expr {$y + [rule cap_gap]}] $xstart \
                   [expr {max($width, $right - $xstart)}] $spines]
    set right [expr {max($right, [dict get $drawn right])}]
    set top [dict get $drawn top]

    # gate line filter, its output labelled for the benches
    set probes $::didas::stage::probes
    if {[::didas::stage::filtered $devices]} {
        lassign [draw_filter $devices {*}[dict get $drawn free] $spines] filter_right filter_top
        set right [expr {max($right, $filter_right)}]
        set top [expr {max($top, $filter_top)}]
        lappend probes $::didas::stage::filter_net
    }
    set top [expr {$top + [rule edge]}]

    draw_spines $order $spines $top $::didas::stage::ports $probes
    check_placed [::didas::stage::instances $sizing $stage]
    return [list 0 0 [expr {$right + [rule edge]}] $top]
}

# ---------------------------------------------------------------- main

proc ::refbuf::main {} {
    set usage "REFBUF_STAGE=CELL REFBUF_SIZING=FILE REFBUF_GDS=FILE magic -dnull -noconsole -rcfile MAGICRC refbuf_stage.tcl"
    set stage [setting REFBUF_STAGE $usage]
    set sizing [read_sizing $::refbuf::script $usage]
    if {![dict exists $sizing stages $stage]} {
        error "layout: stage '$stage' is not in $::env(REFBUF_SIZING)"
    }
    write $stage [draw_stage $sizing $stage]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
