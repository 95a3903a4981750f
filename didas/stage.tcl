# =============================================================================
# stage.tcl  Topology of the replica buffer stage
# =============================================================================

namespace eval ::didas::stage {
    variable ports {VDD VSS IBIAS IN OUT V1}
    variable probes {G}

    # role  terminals (d g s b, or top bottom for a capacitor)
    variable topology {
        bias_in      {IBIAS IBIAS VSS   VSS}
        bias_p       {VBP   IBIAS VSS   VSS}
        bias_pdiode  {VBP   VBP   VDD   VDD}
        bias_pc      {VBPC  IBIAS VSS   VSS}
        bias_pcdiode {VBPC  VBPC  VDD   VDD}
        bias_nc      {VBNC  VBP   VDD   VDD}
        bias_ncdiode {VBNC  VBNC  VSS   VSS}
        bias_cas     {VCAS  VBP   VDD   VDD}
        bias_castop  {VCAS  VCAS  VSTACK VSS}
        bias_casbot  {VSTACK VSTACK VSS VSS}
        tail         {TAIL  VBP   VDD   VDD}
        pair_fb      {DFB   V1    TAIL  TAIL}
        pair_in      {DIN   IN    TAIL  TAIL}
        load_fb      {DFB   DFB   VSS   VSS}
        load_in      {DIN   DIN   VSS   VSS}
        sink_fb      {XFB   DFB   VSS   VSS}
        sink_in      {XIN   DIN   VSS   VSS}
        ncas_fb      {XP    VBNC  XFB   VSS}
        ncas_in      {G     VBNC  XIN   VSS}
        mirror_ref   {YP    XP    VDD   VDD}
        mirror_out   {YG    XP    VDD   VDD}
        pcas_ref     {XP    VBPC  YP    VDD}
        pcas_out     {G     VBPC  YG    VDD}
        n1           {D1    G     V1    VSS}
        n2           {D2    G     OUT   VSS}
        n3           {V1    IBIAS VSS   VSS}
        n4           {OUT   IBIAS VSS   VSS}
        cas1         {VDD   VCAS  D1    VSS}
        cas2         {VDD   VCAS  D2    VSS}
        comp         {G     VSS}
    }

    # The optional filter is a string of equal res_xhigh_po segments from
    # IBIAS to NB.  Where a stage has one, the gates of N3 and N4 move from
    # IBIAS onto NB, so that the segments and the gate capacitance of N3
    # and N4 make a low-pass filter.
    variable optional {filter}
    variable filter_gates {n3 n4}
    variable filter_net NB
}

# The roles that every stage has
proc ::didas::stage::roles {} {
    variable topology
    return [dict keys $topology]
}

# The roles of a stage's devices, the optional ones last
proc ::didas::stage::roles_of {devices} {
    variable optional
    set result [roles]
    foreach role $optional {
        if {[dict exists $devices $role]} { lappend result $role }
    }
    return $result
}

proc ::didas::stage::filtered {devices} {
    return [dict exists $devices filter]
}

# Terminals of every transistor and capacitor role of a stage's devices
proc ::didas::stage::topology_of {devices} {
    variable topology
    variable filter_gates
    variable filter_net
    set result $topology
    if {[filtered $devices]} {
        foreach role $filter_gates {
            dict set result $role [lreplace [dict get $result $role] 1 1 $filter_net]
        }
    }
    return $result
}

proc ::didas::stage::terminals {role {devices {}}} {
    return [dict get [topology_of $devices] $role]
}

# Terminals {P M B} of filter segment index of count: segment 1 starts at
# IBIAS, segment count ends at NB, and the body is on VSS.
proc ::didas::stage::segment_terminals {count index} {
    variable filter_net
    set high [expr {$index == 1 ? "IBIAS" : "${filter_net}_[expr {$index - 1}]"}]
    set low  [expr {$index == $count ? $filter_net : "${filter_net}_$index"}]
    return [list $high $low VSS]
}

# ---------------------------------------------------------------- instances
# One entry per repeated finger or filter segment: name role index model w
# l terminals.

proc ::didas::stage::instances {sizing stage} {
    set devices [dict get $sizing stages $stage devices]
    set topology [topology_of $devices]
    set result {}
    foreach role [roles_of $devices] {
        set device [dict get $devices $role]
        set fingers [dict get $device fingers]
        for {set i 1} {$i <= $fingers} {incr i} {
            if {$role eq "filter"} {
                set nets [segment_terminals $fingers $i]
            } else {
                set nets [dict get $topology $role]
            }
            lappend result [dict create \
                name      [string toupper $role]_$i \
                role      $role \
                index     $i \
                model     [dict get $device model] \
                w         [dict get $device w] \
                l         [dict get $device l] \
                terminals $nets]
        }
    }
    return $result
}
