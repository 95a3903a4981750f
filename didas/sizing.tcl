# =============================================================================
# sizing.tcl  Reader and checks of the Didas sizing file
# =============================================================================

namespace eval ::didas::sizing {
    variable kits   {sky130}
    variable stages {refbuf_stage_vref refbuf_stage_vcm}
    variable models {
        nfet_g5v0d10v5 {kind fet  wmin 0.42 lmin 0.5}
        pfet_g5v0d10v5 {kind fet  wmin 0.42 lmin 0.5}
        cap_mim_m3_1   {kind cap  wmin 2.0  lmin 2.0  wmax 30.0 lmax 30.0}
    }
    variable resistors {
        res_xhigh_po_0p35 0.35
        res_xhigh_po_0p69 0.69
        res_xhigh_po_1p41 1.41
        res_xhigh_po_2p85 2.85
        res_xhigh_po_5p73 5.73
    }
}

# ---------------------------------------------------------------- number tests

# 1e999 reads as a double, so the value itself is tested for infinity.
proc ::didas::sizing::is_number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {abs($number) < Inf}]
}

# A finite number of a sizing, or an error naming the place and the key
proc ::didas::sizing::finite {value where key} {
    if {[is_number $value]} {
        return $value
    }
    if {[string is double -strict $value]} {
        error "sizing: $where has $key '$value', not a finite number"
    }
    error "sizing: $where has non-numeric $key '$value'"
}

proc ::didas::sizing::is_count {value} {
    return [expr {[string is entier -strict $value] && $value >= 1}]
}

# ---------------------------------------------------------------- reading

proc ::didas::sizing::read {path} {
    if {![file readable $path]} {
        error "sizing: cannot read file '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} { continue }
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "sizing: '$path' is not a Tcl dict"
    }

    # Every refusal names the file, once.
    if {[catch {
        check $body $path
        check_edges $body
    } message]} {
        if {[string first $path $message] < 0} {
            append message " in '$path'"
        }
        error $message
    }
    return $body
}

# ---------------------------------------------------------------- checks

proc ::didas::sizing::require {table key where} {
    if {![dict exists $table $key]} {
        error "sizing: $where has no '$key'"
    }
    return [dict get $table $key]
}

proc ::didas::sizing::check_device {where device} {
    variable models
    if {[catch {dict size $device}]} {
        error "sizing: $where is not a dict"
    }
    check_keys $device {model w l fingers} $where
    set model [require $device model $where]
    if {![dict exists $models $model]} {
        error "sizing: $where has unknown model '$model'"
    }
    set limits [dict get $models $model]

    foreach key {w l} {
        set value [finite [require $device $key $where] $where $key]
        set least [dict get $limits ${key}min]
        if {$value < $least} {
            error "sizing: $where has $key $value below the kit minimum $least"
        }
        if {[dict exists $limits ${key}max] && $value > [dict get $limits ${key}max]} {
            error "sizing: $where has $key $value above the kit maximum [dict get $limits ${key}max]"
        }
    }

    set fingers [require $device fingers $where]
    if {![is_count $fingers]} {
        error "sizing: $where has fingers '$fingers', not a whole number of at least 1"
    }
}

# The filter is a string of equal segments of one res_xhigh_po model, each
# drawn at that model's own width; fingers counts the segments in series.
proc ::didas::sizing::check_filter {stage role device} {
    variable resistors
    set where "device '$role' of stage '$stage'"
    if {[catch {dict size $device}]} {
        error "sizing: $where is not a dict"
    }
    check_keys $device {model w l fingers} $where
    foreach key {model w l fingers} { require $device $key $where }

    set model [dict get $device model]
    if {![dict exists $resistors $model]} {
        error "sizing: $where has model '$model', not one of [join [dict keys $resistors] {, }]"
    }
    set w [dict get $device w]
    if {![is_number $w] || abs($w - [dict get $resistors $model]) > 1e-9} {
        error "sizing: $where has w '$w', not the width [dict get $resistors $model] of $model"
    }
    set l [finite [dict get $device l] $where l]
    if {$l < 0.5} {
        error "sizing: $where has l $l below the kit minimum 0.5"
    }
    set fingers [dict get $device fingers]
    if {![is_count $fingers]} {
        error "sizing: $where has fingers '$fingers', not a whole number of segments of at least 1"
    }
}

# A Tcl dict keeps the last of two equal keys, so a repeated key is found
# by counting the words of the list.
proc ::didas::sizing::check_keys {table allowed where} {
    set seen {}
    foreach {key value} $table {
        if {$key in $seen} {
            error "sizing: $where gives '$key' twice"
        }
        lappend seen $key
        if {$allowed ne "" && $key ni $allowed} {
            error "sizing: $where has unknown key '$key'"
        }
    }
}

# ---------------------------------------------------------------- core
# The divider's halves must be palindromes of equal segments, so each half
# has an even count; the matching load carries k times the divider current
# only if it has 2 segments / k segments, k being N2 over N1 of the VREF
# stage.

proc ::didas::sizing::check_core {sizing} {
    variable resistors
    set core [dict get $sizing core]
    if {[catch {dict size $core}]} {
        error "sizing: core is not a dict"
    }
    check_keys $core {divider bypass bias} core
    set divider [require $core divider core]
    if {[catch {dict size $divider}]} {
        error "sizing: the divider is not a dict"
    }
    check_keys $divider {model w l segments dummies load} divider
    foreach key {model w l segments dummies load} { require $divider $key divider }

    set model [dict get $divider model]
    if {![dict exists $resistors $model]} {
        error "sizing: the divider has unknown model '$model'"
    }
    set w [dict get $divider w]
    if {![is_number $w] || abs($w - [dict get $resistors $model]) > 1e-9} {
        error "sizing: the divider width '$w' is not the width [dict get $resistors $model] of $model"
    }
    set l [dict get $divider l]
    if {![string is double -strict $l]} {
        error "sizing: the divider segment length '$l' is not a number"
    }
    if {![is_number $l]} {
        error "sizing: the divider segment length '$l' is not a finite number"
    }
    if {$l < 0.5} {
        error "sizing: the divider segment length $l is below the kit minimum 0.5"
    }
    set segments [dict get $divider segments]
    if {![is_count $segments]} {
        error "sizing: the divider has segments '$segments', not a whole number of at least 1"
    }
    if {$segments % 2 != 0} {
        error "sizing: the divider has an odd count of $segments segments a half, which has no common centroid"
    }
    set dummies [dict get $divider dummies]
    if {![is_count $dummies]} {
        error "sizing: the divider has dummies '$dummies', it needs at least 1 at each end"
    }
    set load [dict get $divider load]
    if {![is_count $load]} {
        error "sizing: the matching load has '$load' segments, not a whole number of at least 1"
    }
    set stage refbuf_stage_vref
    if {![dict exists $sizing stages $stage devices n1] || ![dict exists $sizing stages $stage devices n2]} {
        error "sizing: the matching load needs N1 and N2 of $stage"
    }
    set n1 [dict get $sizing stages $stage devices n1 fingers]
    set n2 [dict get $sizing stages $stage devices n2 fingers]
    if {$load * $n2 != 2 * $segments * $n1} {
        error "sizing: the matching load of $load segments is not 2 x $segments / k with k = $n2 / $n1"
    }

    set bypass [require $core bypass core]
    check_device "device 'bypass' of stage 'core'" $bypass
    if {[dict get $bypass model] ne "cap_mim_m3_1"} {
        error "sizing: the bypass is [dict get $bypass model], not cap_mim_m3_1"
    }

    set bias [require $core bias core]
    if {[catch {dict size $bias}]} {
        error "sizing: the bias branch is not a dict"
    }
    check_keys $bias [::didas::core::bias_roles] "bias branch"
    foreach role [::didas::core::bias_roles] {
        if {![dict exists $bias $role]} {
            error "sizing: the bias branch has no device '$role'"
        }
        check_device "device '$role' of stage 'core'" [dict get $bias $role]
    }
}

# ---------------------------------------------------------------- decoupling
# One cap_mim_m3_1 array from each output to VSS, in repeated fingers.

proc ::didas::sizing::check_decoupling {sizing} {
    set decoupling [dict get $sizing decoupling]
    if {[catch {dict size $decoupling}]} {
        error "sizing: the decoupling is not a dict"
    }
    set outputs [::didas::core::decoupled_outputs]
    check_keys $decoupling $outputs decoupling
    foreach output $outputs {
        set array [require $decoupling $output decoupling]
        check_device "decoupling array '$output'" $array
        if {[dict get $array model] ne "cap_mim_m3_1"} {
            error "sizing: the decoupling array '$output' is [dict get $array model], not cap_mim_m3_1"
        }
    }
}

# The top cell instantiates the core and both stages, so a sizing must hold
# both stages, the core and the decoupling.

proc ::didas::sizing::check {sizing {path sizing}} {
    variable kits
    variable stages
    check_keys $sizing {kit origin stages core decoupling} $path
    set kit [require $sizing kit $path]
    if {$kit ni $kits} {
        error "sizing: unknown kit '$kit' in $path"
    }
    set given [require $sizing stages $path]
    if {[catch {dict size $given}] || [dict size $given] == 0} {
        error "sizing: $path has no stages"
    }
    check_keys $given $stages $path
    foreach stage $stages {
        if {![dict exists $given $stage]} {
            error "sizing: $path has no stage '$stage'"
        }
    }
    require $sizing core $path
    require $sizing decoupling $path
    dict for {stage body} $given {
        if {[catch {dict size $body}]} {
            error "sizing: stage '$stage' is not a dict"
        }
        check_keys $body {input devices} "stage '$stage'"
        set input [finite [require $body input "stage '$stage'"] "stage '$stage'" input]
        if {$input <= 0} {
            error "sizing: stage '$stage' has input $input, not above zero"
        }
        set devices [require $body devices "stage '$stage'"]
        if {[catch {dict size $devices}]} {
            error "sizing: devices of stage '$stage' are not a dict"
        }
        check_keys $devices {} "stage '$stage'"
        foreach role [::didas::stage::roles] {
            if {![dict exists $devices $role]} {
                error "sizing: stage '$stage' has no device '$role'"
            }
        }
        dict for {role device} $devices {
            if {$role in $::didas::stage::optional} {
                check_filter $stage $role $device
                continue
            }
            if {$role ni [::didas::stage::roles]} {
                error "sizing: stage '$stage' has unknown device '$role'"
            }
            check_device "device '$role' of stage '$stage'" $device
        }
    }
    check_core $sizing
    check_decoupling $sizing
    return $sizing
}

# ---------------------------------------------------------------- bin edges
# A FET length near a model bin edge may take either bin in the simulator,
# so the reader refuses it by the rule of didas size: near_edge and
# edge_margin there are the one definition.  The 5 V FETs are those of every
# stage and of the core's bias branch.  The edge check runs in read and not
# in check, because didas size checks the sizing it builds with check and
# then names an edge in its own words.

proc ::didas::sizing::check_edges {sizing} {
    set margin [dict get $::didas::size::rules edge_margin]
    set places {}
    dict for {stage body} [dict get $sizing stages] {
        dict for {role device} [dict get $body devices] {
            lappend places "device '$role' of stage '$stage'" $device
        }
    }
    dict for {role device} [dict get $sizing core bias] {
        lappend places "device '$role' of stage 'core'" $device
    }
    foreach {where device} $places {
        if {[dict get $device model] ni $::didas::tables::devices} { continue }
        set length [dict get $device l]
        set edge [::didas::size::near_edge $length]
        if {$edge ne ""} {
            error "sizing: $where has l $length within $margin um of the model bin edge at $edge um"
        }
    }
}
