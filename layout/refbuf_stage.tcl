# =============================================================================
# refbuf_stage.tcl  Magic layout generator of one replica buffer stage
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# ---------------------------------------------------------------- floorplan

proc ::refbuf::count {sizing stage role} {
    return [dict get $sizing stages $stage devices $role fingers]
}

# Rows from bottom to top: kind n or p, slots, and whether a guard ring
# closes over the slots between the two ring markers.
proc ::refbuf::floorplan {sizing stage} {
    foreach role [::didas::stage::roles] {
        set c($role) [count $sizing $stage $role]
    }

    # output sinks and the IBIAS mirror
    set sinks [expr {$c(n4) + $c(n3)}]
    set rows  [expr {$sinks % 2 == 0 ? 2 : 1}]
    set sink_rows [interleave [dict create n4 $c(n4) n3 $c(n3)] $rows]
    set plan {}
    set extras [list [singles {bias_in}] [singles {bias_p bias_pc}]]
    foreach row $sink_rows extra [lrange $extras 0 [expr {$rows - 1}]] {
        lappend plan [dict create kind n slots [concat $row $extra]]
    }
    if {$rows == 1} {
        lappend plan [dict create kind n slots [singles {bias_p bias_pc}]]
    }

    # followers, cascodes and cascode bias
    lappend plan [dict create kind n slots \
        [lindex [interleave [dict create n2 $c(n2) n1 $c(n1)]] 0]]
    lappend plan [dict create kind n slots [concat \
        [lindex [interleave [dict create cas2 $c(cas2) cas1 $c(cas1)]] 0] \
        [singles {bias_castop bias_casbot bias_ncdiode}]]]

    # OTA load, sinks and NMOS cascodes
    lappend plan [dict create kind n slots [concat \
        [lindex [interleave [dict create sink_fb $c(sink_fb) sink_in $c(sink_in) \
                                          load_fb $c(load_fb) load_in $c(load_in)]] 0] \
        [lindex [interleave [dict create ncas_fb $c(ncas_fb) ncas_in $c(ncas_in)]] 0]]]

    # input pair in its guard ring, and the tail
    set pair [lindex [interleave [dict create pair_fb $c(pair_fb) pair_in $c(pair_in)]] 0]
    lappend plan [dict create kind p slots [concat \
        [list ring [list dummy pair_fb]] $pair [list [list dummy pair_in] ring] \
        [lindex [interleave [dict create tail $c(tail)]] 0]]]

    # PMOS mirror, cascodes and bias diodes
    lappend plan [dict create kind p slots [concat \
        [lindex [interleave [dict create mirror_ref $c(mirror_ref) mirror_out $c(mirror_out)]] 0] \
        [lindex [interleave [dict create pcas_ref $c(pcas_ref) pcas_out $c(pcas_out)]] 0] \
        [singles {bias_pdiode bias_nc bias_cas bias_pcdiode}]]]
    return $plan
}

# ---------------------------------------------------------------- capacitors
# The bottom plates join in metal 3 and run to the VSS spine; the top
# plates rise in metal 4 to a bus that drops onto the G spine.

proc ::refbuf::draw_capacitors {sizing stage y0 xstart spines} {
    variable places
    set device [dict get $sizing stages $stage devices comp]
    set cell [capacitor [dict get $device w] [dict get $device l]]
    lassign [dict get $cell box] bx0 by0 bx1 by1
    lassign [dict get $cell plate] px0 py0 px1 py1
    lassign [::didas::stage::terminals comp] top_net bottom_net

    set x $xstart
    set plates {}
    for {set i 1} {$i <= [dict get $device fingers]} {incr i} {
        lassign [place [dict get $cell name] COMP_$i $x $y0 $bx0 $by0] ox oy
        dict set places COMP_$i [list comp $i]
        lappend plates [list [expr {$ox + $px0}] [expr {$oy + $py0}] [expr {$ox + $px1}] [expr {$oy + $py1}]]
        set right [expr {$ox + $bx1}]
        set x [expr {$right + [rule cap_gap]}]
    }

    # bottom plates to the VSS spine
    set middle [expr {$y0 + ($by1 - $by0) / 2.0}]
    set xs [dict get $spines $bottom_net]
    paint_rect m3 [expr {$xs - 0.2}] [expr {$middle - 0.5}] [expr {$right - 0.5}] [expr {$middle + 0.5}]
    via2 $xs $middle
    spine_reach $bottom_net $middle

    # top plates to the G spine
    set cap_top [expr {$y0 + $by1 - $by0}]
    set bus [expr {$cap_top + [rule cap_bus_gap] + [rule cap_bus_width] / 2.0}]
    set half [expr {[rule cap_bus_width] / 2.0}]
    foreach plate $plates {
        lassign $plate x0 y0p x1 y1p
        set xc [expr {($x0 + $x1) / 2.0}]
        paint_rect m4 [expr {$xc - 1.0}] [expr {$y1p - 1.0}] [expr {$xc + 1.0}] $bus
    }
    set xg [dict get $spines $top_net]
    set last [lindex $plates end]
    paint_rect m4 [expr {$xg - 0.3}] [expr {$bus - $half}] [expr {([lindex $last 0] + [lindex $last 2]) / 2.0 + 1.0}] [expr {$bus + $half}]
    via3 $xg $bus
    set drop [expr {$bus - 1.0}]
    paint_rect m3 [expr {$xg - 0.23}] [expr {$drop - 0.19}] [expr {$xg + 0.23}] $bus
    via2 $xg $drop
    spine_reach $top_net $drop
    return [dict create top [expr {$bus + $half}] right $right]
}

# ---------------------------------------------------------------- stage

proc ::refbuf::draw_stage {sizing stage} {
    start $stage
    set topology $::didas::stage::topology
    set order [spine_order $topology]
    lassign [spines $order] spines xstart

    lassign [draw_rows [dict get $sizing stages $stage devices] $topology \
                 [floorplan $sizing $stage] [rule edge] $xstart $spines] y right

    # compensation capacitors
    set drawn [draw_capacitors $sizing $stage [expr {$y + [rule cap_gap]}] $xstart $spines]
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
