# =============================================================================
# refbuf_bias.tcl  Magic layout generator of the core's bias branch
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# ---------------------------------------------------------------- floorplan

proc ::refbuf::counts {devices roles} {
    return [concat {*}[lmap role $roles {list $role [dict get $devices $role fingers]}]]
}

# The IBIAS mirror in one NMOS row, the PMOS diode between the two outputs
# it mirrors in one PMOS row.  Rows wrap only past twice the side of the
# square, so that the few small devices stay in one line.
proc ::refbuf::bias_floorplan {devices topology} {
    set sections [list \
        [dict create kind n groups [list [matched [counts $devices {share_in share_n}]]]] \
        [dict create kind p groups [list [matched [counts $devices {share_vref share_pdiode share_vcm}]]]]]
    set width [expr {2.0 * [square_width $devices]}]
    return [concat {*}[lmap section $sections {pack_section $devices $topology $section $width}]]
}

# ---------------------------------------------------------------- bias

proc ::refbuf::draw_bias {sizing} {
    set cell refbuf_bias
    start $cell
    set topology $::didas::core::bias_topology
    set order [spine_order $topology]
    lassign [spines $order] spines xstart

    set devices [dict get $sizing core bias]
    lassign [draw_bands $devices $topology [bias_floorplan $devices $topology] \
                 [rule edge] $xstart $spines] y right
    set top [expr {$y + [rule edge]}]

    draw_spines $order $spines $top $::didas::core::bias_ports {}
    check_placed [::didas::core::bias_instances $sizing]
    return [list 0 0 [expr {$right + [rule edge]}] $top]
}

# ---------------------------------------------------------------- main

proc ::refbuf::main {} {
    set usage "REFBUF_SIZING=FILE REFBUF_GDS=FILE magic -dnull -noconsole -rcfile MAGICRC refbuf_bias.tcl"
    set sizing [read_sizing $::refbuf::script $usage]
    write refbuf_bias [draw_bias $sizing]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
