# =============================================================================
# core.tcl  Topology of the divider, bias branch, core and top cell
# =============================================================================

namespace eval ::didas::core {
    variable name     dual_refbuf_core
    variable top      dual_refbuf
    variable ports    {VDD VSS IBIAS VREF_IN VREF_OUT VCM}
    variable probes   {MID}

    variable divider_ports {TOP MID LOAD VSS}
    variable bias_ports    {VDD VSS IBIAS IB_VREF IB_VCM}

    # role  terminals (d g s b) of the bias branch
    variable bias_topology {
        share_in     {IBIAS   IBIAS   VSS   VSS}
        share_n      {PB      IBIAS   VSS   VSS}
        share_pdiode {PB      PB      VDD   VDD}
        share_vref   {IB_VREF PB      VDD   VDD}
        share_vcm    {IB_VCM  PB      VDD   VDD}
    }

    # instance  cell  nets in the order of the cell's ports
    variable cells {
        VREF   refbuf_stage_vref  {VDD VSS IB_VREF VREF_IN VREF_OUT V1_VREF}
        VCM    refbuf_stage_vcm   {VDD VSS IB_VCM  MID     VCM      V1_VCM}
        DIV    refbuf_divider     {V1_VREF MID VREF_OUT VSS}
        BIAS   refbuf_bias        {VDD VSS IBIAS IB_VREF IB_VCM}
    }

    # array of the sizing  instance prefix  terminals (c0 c1)
    variable arrays {
        vref_out  CDEC_VREF  {VREF_OUT VSS}
        vcm       CDEC_VCM   {VCM      VSS}
    }
}

proc ::didas::core::bias_roles {} {
    variable bias_topology
    return [dict keys $bias_topology]
}

# The outputs that carry a decoupling array, as the sizing names them.
proc ::didas::core::decoupled_outputs {} {
    variable arrays
    return [lmap {output prefix terminals} $arrays { set output }]
}

proc ::didas::core::ports_of {cell} {
    variable name
    variable top
    variable ports
    variable divider_ports
    variable bias_ports
    switch -- $cell {
        refbuf_divider { return $divider_ports }
        refbuf_bias    { return $bias_ports }
        default {
            if {$cell in [list $name $top]} { return $ports }
            return $::didas::stage::ports
        }
    }
}

# ---------------------------------------------------------------- divider
# Both halves and the matching load are strings of equal segments.  The row
# holds a dummy at each end, half of the load inside each dummy, and the
# two halves interleaved in a palindrome between, so that both halves share
# one centroid.  Returns the row as {role index} slots, left to right.

proc ::didas::core::divider_row {divider} {
    set segments [dict get $divider segments]
    set load     [dict get $divider load]
    set dummies  [dict get $divider dummies]

    set left {}
    set a 0
    set b 0
    for {set i 0} {$i < $segments} {incr i} {
        if {$i % 2 == 0} {
            lappend left [list upper [incr a]]
        } else {
            lappend left [list lower [incr b]]
        }
    }
    set right {}
    foreach slot [lreverse $left] {
        lassign $slot role index
        if {$role eq "upper"} {
            lappend right [list upper [incr a]]
        } else {
            lappend right [list lower [incr b]]
        }
    }
    set middle [concat $left $right]

    # the halves of the load outside the divider segments
    set outer {}
    set inner {}
    set number 0
    for {set i 0} {$i < $load / 2} {incr i} {
        lappend outer [list load [incr number]]
    }
    for {set i 0} {$i < $load - $load / 2} {incr i} {
        lappend inner [list load [incr number]]
    }
    set ends {}
    for {set i 1} {$i <= $dummies} {incr i} {
        lappend ends [list dummy $i]
    }
    set tail {}
    for {set i 1} {$i <= $dummies} {incr i} {
        lappend tail [list dummy [expr {$dummies + $i}]]
    }
    return [concat $ends $outer $middle $inner $tail]
}

# Terminals {P M B} of each segment: the upper half runs from TOP down to
# MID, the lower half from MID to VSS, the load from LOAD to VSS, and a
# dummy has both ends on VSS.
proc ::didas::core::segment_terminals {divider role index} {
    set segments [dict get $divider segments]
    set load     [dict get $divider load]
    switch -- $role {
        upper {
            set high [expr {$index == 1 ? "TOP" : "UPPER_[expr {$index - 1}]"}]
            set low  [expr {$index == $segments ? "MID" : "UPPER_$index"}]
        }
        lower {
            set high [expr {$index == 1 ? "MID" : "LOWER_[expr {$index - 1}]"}]
            set low  [expr {$index == $segments ? "VSS" : "LOWER_$index"}]
        }
        load {
            set high [expr {$index == 1 ? "LOAD" : "LOAD_[expr {$index - 1}]"}]
            set low  [expr {$index == $load ? "VSS" : "LOAD_$index"}]
        }
        dummy {
            set high VSS
            set low  VSS
        }
        default { error "core: unknown divider role '$role'" }
    }
    return [list $high $low VSS]
}

# One entry per segment and bypass finger: name role index model w l terminals.
proc ::didas::core::divider_instances {sizing} {
    set divider [dict get $sizing core divider]
    set result {}
    foreach role {upper lower load dummy} {
        set count [switch -- $role {
            upper { dict get $divider segments }
            lower { dict get $divider segments }
            load  { dict get $divider load }
            dummy { expr {2 * [dict get $divider dummies]} }
        }]
        for {set i 1} {$i <= $count} {incr i} {
            lappend result [dict create \
                name      R[string toupper $role]_$i \
                role      $role \
                index     $i \
                model     [dict get $divider model] \
                w         [dict get $divider w] \
                l         [dict get $divider l] \
                terminals [segment_terminals $divider $role $i]]
        }
    }
    set bypass [dict get $sizing core bypass]
    for {set i 1} {$i <= [dict get $bypass fingers]} {incr i} {
        lappend result [dict create \
            name      BYPASS_$i \
            role      bypass \
            index     $i \
            model     [dict get $bypass model] \
            w         [dict get $bypass w] \
            l         [dict get $bypass l] \
            terminals {MID VSS}]
    }
    return $result
}

# ---------------------------------------------------------------- bias

proc ::didas::core::bias_instances {sizing} {
    variable bias_topology
    set devices [dict get $sizing core bias]
    set result {}
    foreach role [bias_roles] {
        set device [dict get $devices $role]
        for {set i 1} {$i <= [dict get $device fingers]} {incr i} {
            lappend result [dict create \
                name      [string toupper $role]_$i \
                role      $role \
                index     $i \
                model     [dict get $device model] \
                w         [dict get $device w] \
                l         [dict get $device l] \
                terminals [dict get $bias_topology $role]]
        }
    }
    return $result
}

# ---------------------------------------------------------------- core

proc ::didas::core::core_instances {} {
    variable cells
    set result {}
    foreach {instance cell nets} $cells {
        lappend result [dict create name $instance role $cell index 1 model $cell \
                            w 0 l 0 terminals $nets]
    }
    return $result
}

# ---------------------------------------------------------------- top cell
# The core and, from each output to VSS, its decoupling array as repeated
# fingers.

proc ::didas::core::top_instances {sizing} {
    variable name
    variable ports
    variable arrays
    set result [list [dict create name CORE role $name index 1 model $name w 0 l 0 terminals $ports]]
    foreach {output prefix terminals} $arrays {
        set array [dict get $sizing decoupling $output]
        for {set i 1} {$i <= [dict get $array fingers]} {incr i} {
            lappend result [dict create \
                name      ${prefix}_$i \
                role      "decoupling $output" \
                index     $i \
                model     [dict get $array model] \
                w         [dict get $array w] \
                l         [dict get $array l] \
                terminals $terminals]
        }
    }
    return $result
}

# ---------------------------------------------------------------- cells
# The cells inside the core, leaves first.
proc ::didas::core::children {sizing} {
    concat [dict keys [dict get $sizing stages]] refbuf_divider refbuf_bias
}

# The cells inside a cell, leaves first.
proc ::didas::core::inner_cells {sizing cell} {
    variable name
    variable top
    if {$cell eq $name} { return [children $sizing] }
    if {$cell eq $top}  { return [concat [children $sizing] $name] }
    return {}
}

# Every cell, leaves first and the top cell last.
proc ::didas::core::cell_names {sizing} {
    variable name
    variable top
    concat [children $sizing] $name $top
}

proc ::didas::core::instances {sizing cell} {
    variable name
    variable top
    switch -- $cell {
        refbuf_divider { return [divider_instances $sizing] }
        refbuf_bias    { return [bias_instances $sizing] }
        default {
            if {$cell eq $name} { return [core_instances] }
            if {$cell eq $top} { return [top_instances $sizing] }
            return [::didas::stage::instances $sizing $cell]
        }
    }
}
