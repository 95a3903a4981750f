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
    set topology $::didas::stage::topology
    foreach role [::didas::stage::roles] {
        set c($role) [count $sizing $stage $role]
    }
    set pair_well [lindex [::didas::stage::terminals pair_fb] 3]
    if {[lindex [::didas::stage::terminals pair_in] 3] ne $pair_well} {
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
# rise in metal 4 to a bus above the row that drops onto the G spine.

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
        set y [expr {$top + [rule cap_gap]}]
    }
    return [dict create top $top right $right]
}

# ---------------------------------------------------------------- stage
# The width of the rows is chosen among steps from three of the widest
# fingers to three times the side of the square of the device area, as the
# one whose estimated cell has the smallest area times the square root of
# its aspect ratio.

proc ::refbuf::stage_plan {sizing stage xstart} {
    set devices  [dict get $sizing stages $stage devices]
    set topology $::didas::stage::topology
    set square   [square_width $devices]
    set least    0.0
    dict for {role device} $devices {
        if {$role ne "comp"} {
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
    set topology $::didas::stage::topology
    set devices [dict get $sizing stages $stage devices]
    set order [spine_order $topology]
    lassign [spines $order] spines xstart
    lassign [stage_plan $sizing $stage $xstart] width plan

    lassign [draw_bands $devices $topology $plan [rule edge] $xstart $spines] y right

    # compensation capacitors
    set drawn [draw_capacitors $sizing $stage [expr {$y + [rule cap_gap]}] $xstart \
                   [expr {max($width, $right - $xstart)}] $spines]
    set right [expr {max($right, [dict get $drawn right])}]
    set top [expr {[dict get $drawn top] + [rule edge]}]

    draw_spines $order $spines $top $::didas::stage::ports $::didas::stage::probes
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
