# =============================================================================
# refbuf_bias.tcl  Magic layout generator of the core's bias branch
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# ---------------------------------------------------------------- floorplan
# The IBIAS mirror in one NMOS row, the PMOS diode between the two outputs
# it mirrors in one PMOS row.

proc ::refbuf::bias_floorplan {} {
    return [list \
        [dict create kind n slots [singles {share_in share_n}]] \
        [dict create kind p slots [singles {share_vref share_pdiode share_vcm}]]]
}

# ---------------------------------------------------------------- bias

proc ::refbuf::draw_bias {sizing} {
    set cell refbuf_bias
    start $cell
    set topology $::didas::core::bias_topology
    set order [spine_order $topology]
    lassign [spines $order] spines xstart

    lassign [draw_rows [dict get $sizing core bias] $topology [bias_floorplan] \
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
    if {![dict exists $sizing core]} {
        error "layout: the sizing $::env(REFBUF_SIZING) has no core"
    }
    write refbuf_bias [draw_bias $sizing]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
