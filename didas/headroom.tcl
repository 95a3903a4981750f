# =============================================================================
# headroom.tcl  Saturation margins of an extracted stage
# =============================================================================

namespace eval ::didas::headroom {
    variable floor   0.05
    variable models  {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable skipped {cap_mim_m3_1}
    variable corners {ss_cold fs_cold}
    variable supply  3.0
}

# ---------------------------------------------------------------- netlist
# Reads the transistors of one subcircuit: name, drain, gate, source, body
# and model.  Continuation lines are joined first.  A capacitor or a
# resistor segment has no saturation margin and is skipped, and any other
# model is an error.

proc ::didas::headroom::transistors {text cell} {
    variable models
    variable skipped
    set joined {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            if {[llength $joined] == 0} {
                error "headroom: continuation line before any card"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }

    set inside 0
    set found  0
    set result {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            continue
        }
        if {$card eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $card]} { continue }
        set model ""
        foreach word $words {
            if {[regexp {^sky130_fd_pr__(.*)$} $word -> name]} { set model $name }
        }
        if {$model eq ""} {
            error "headroom: device '[lindex $words 0]' has no kit model"
        }
        if {$model in $skipped || [dict exists $::didas::sizing::resistors $model]} { continue }
        if {$model ni $models} {
            error "headroom: device '[lindex $words 0]' of '$cell' has the model '$model', which the headroom report does not know"
        }
        if {[llength $words] < 6} {
            error "headroom: device '[lindex $words 0]' has too few terminals"
        }
        lappend result [dict create name [lindex $words 0] \
            d [lindex $words 1] g [lindex $words 2] s [lindex $words 3] b [lindex $words 4] \
            model $model]
    }
    if {!$found} {
        error "headroom: no subcircuit '$cell' in the netlist"
    }
    if {[llength $result] == 0} {
        error "headroom: subcircuit '$cell' holds no transistor"
    }
    return $result
}

# ---------------------------------------------------------------- roles
# Extraction may swap drain and source, so a device is matched on its gate,
# body and the pair of its other two nets, in the topology that the stage's
# devices in the sizing (sized) give.  A device with every terminal on one
# net is a dummy.

proc ::didas::headroom::role_of {device {sized {}}} {
    set d [string toupper [dict get $device d]]
    set g [string toupper [dict get $device g]]
    set s [string toupper [dict get $device s]]
    set b [string toupper [dict get $device b]]
    if {$d eq $g && $g eq $s && $s eq $b} {
        return dummy
    }
    set channel [lsort [list $d $s]]
    set matches {}
    dict for {role terminals} [::didas::stage::topology_of $sized] {
        if {[llength $terminals] != 4} { continue }
        lassign $terminals rd rg rs rb
        if {$rg eq $g && $rb eq $b && [lsort [list $rd $rs]] eq $channel} {
            lappend matches $role
        }
    }
    if {[llength $matches] != 1} {
        error "headroom: device '[dict get $device name]' ($d $g $s $b) matches [llength $matches] roles"
    }
    return [lindex $matches 0]
}

# The roles of a stage of the sizing that the report measures.
proc ::didas::headroom::roles {sizing stage} {
    variable models
    set result {}
    foreach role [::didas::stage::roles] {
        if {[dict get $sizing stages $stage devices $role model] in $models} { lappend result $role }
    }
    return $result
}

# Every role must have a device in the extraction.
proc ::didas::headroom::covered {devices roles cell {sized {}}} {
    set found {}
    foreach device $devices { lappend found [role_of $device $sized] }
    set missing {}
    foreach role $roles {
        if {$role ni $found} { lappend missing $role }
    }
    if {[llength $missing] > 0} {
        error "headroom: the extraction of '$cell' has no device of role [join $missing {, }] of the sizing"
    }
}

# ---------------------------------------------------------------- deck

proc ::didas::headroom::deck {netlist cell input corner models} {
    variable supply
    set lines [list "* headroom: operating point of $cell at [dict get $corner name]" \
        ".lib $models [dict get $corner process]" \
        ".include $netlist" \
        ".option temp=[dict get $corner temp]" \
        "VDD VDD 0 $supply" \
        "VIN IN 0 $input" \
        "IB VDD IBIAS 1u" \
        "X1 VDD 0 IBIAS IN OUT V1 $cell" \
        ".control" "set num_threads=1" "op"]
    foreach net {g tail} {
        lappend lines "let node = v(x1.$net)" "echo \"node_$net = \$&node\""
    }
    foreach net {v1 out} {
        lappend lines "let node = v($net)" "echo \"node_$net = \$&node\""
    }
    return $lines
}

proc ::didas::headroom::probe_lines {devices} {
    set lines {}
    foreach device $devices {
        set name [string tolower [dict get $device name]]
        set path "@m.x1.$name.msky130_fd_pr__[dict get $device model]"
        lappend lines "let margin = abs($path\[vds\]) - abs($path\[vdsat\])" \
                      "echo \"margin_$name = \$&margin\""
    }
    return $lines
}

# ---------------------------------------------------------------- judging
# The least margin of each role over its fingers.

proc ::didas::headroom::least {devices figures {sized {}}} {
    set result {}
    foreach device $devices {
        set role [role_of $device $sized]
        if {$role eq "dummy"} { continue }
        set value [dict get $figures margin_[string tolower [dict get $device name]]]
        if {![dict exists $result $role] || $value < [lindex [dict get $result $role] 0]} {
            dict set result $role [list $value [dict get $device name]]
        }
    }
    return $result
}

proc ::didas::headroom::below {margins} {
    variable floor
    set result {}
    dict for {role entry} $margins {
        if {[lindex $entry 0] < $floor} { lappend result $role }
    }
    return $result
}

proc ::didas::headroom::measure {netlist cell input corner models folder roles {sized {}}} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set devices [transistors $text $cell]
    covered $devices $roles $cell $sized

    set lines [concat [deck $netlist $cell $input $corner $models] \
                      [probe_lines $devices] [list ".endc" ".end"]]
    file mkdir $folder
    set path [file join $folder headroom.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel

    set names [list node_g node_tail node_v1 node_out]
    foreach device $devices {
        lappend names margin_[string tolower [dict get $device name]]
    }
    set figures [::didas::measure::parse [::didas::measure::ngspice $path $folder] $names]
    return [dict create nodes [dict filter $figures key node_*] margins [least $devices $figures $sized]]
}
