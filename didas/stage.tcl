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
}

proc ::didas::stage::roles {} {
    variable topology
    return [dict keys $topology]
}

proc ::didas::stage::terminals {role} {
    variable topology
    return [dict get $topology $role]
}

proc ::didas::stage::nets {} {
    variable topology
    set result {}
    dict for {role terminals} $topology {
        foreach net $terminals {
            if {$net ni $result} { lappend result $net }
        }
    }
    return $result
}

# ---------------------------------------------------------------- instances
# One entry per repeated finger: name role index model w l terminals.

proc ::didas::stage::instances {sizing stage} {
    set devices [dict get $sizing stages $stage devices]
    set result {}
    foreach role [roles] {
        set device [dict get $devices $role]
        set fingers [dict get $device fingers]
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend result [dict create \
                name      [string toupper $role]_$i \
                role      $role \
                index     $i \
                model     [dict get $device model] \
                w         [dict get $device w] \
                l         [dict get $device l] \
                terminals [terminals $role]]
        }
    }
    return $result
}
