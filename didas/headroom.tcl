# =============================================================================
# headroom.tcl  Saturation margins of an extracted stage
# =============================================================================

namespace eval ::didas::headroom {
    variable floor   0.05
    variable models  {nfet_g5v0d10v5 pfet_g5v0d10v5}
    variable skipped {cap_mim_m3_1}
}

# ---------------------------------------------------------------- points
# The names of the [[corner]] tables of a limits or configuration file, in
# their order.  A file without corners, a corner without a name and a name
# given twice are errors.

proc ::didas::headroom::corner_names {path} {
    if {![file readable $path]} {
        error "headroom: cannot read corner file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set name ""
        foreach line [split $block \n] {
            if {[string match {\[*} [string trim $line]]} { break }
            regexp {^\s*name\s*=\s*"([^"]*)"} $line -> name
        }
        if {$name eq ""} {
            error "headroom: a corner of '$path' has no name"
        }
        if {$name in $names} {
            error "headroom: corner '$name' is given twice in '$path'"
        }
        lappend names $name
    }
    if {[llength $names] == 0} {
        error "headroom: '$path' holds no corner"
    }
    return $names
}

# The points of the report: every corner of the limits file, then the
# crossings named, each with the file that defines it.  The crossings file
# must hold exactly the crossings named, so that a corner dropped from it
# or added to it stops the run instead of leaving a point out.

proc ::didas::headroom::points {limits crossings names} {
    set result {}
    foreach name [corner_names $limits] {
        lappend result [dict create name $name group corner file $limits]
    }
    set held [corner_names $crossings]
    set missing [lmap name $names { if {$name in $held} continue; set name }]
    if {[llength $missing] > 0} {
        error "headroom: the crossings file '$crossings' has no corner [join $missing {, }]"
    }
    set extra [lmap name $held { if {$name in $names} continue; set name }]
    if {[llength $extra] > 0} {
        error "headroom: the crossings file '$crossings' holds the corner [join $extra {, }], which is not named"
    }
    foreach name $names {
        if {$name in [lmap point $result { dict get $point name }]} {
            error "headroom: point '$name' is named twice"
        }
        lappend result [dict create name $name group crossing file $crossings]
    }
    return $result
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
# The header holds the kit's models at the point's process, resistor and
# capacitor corner, its temperature and its supply.

proc ::didas::headroom::deck {netlist cell input name header} {
    set lines [list "* headroom: operating point of $cell at $name" \
        [dict get $header text] \
        ".include $netlist" \
        "VDD VDD 0 [dict get $header vdd]" \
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

proc ::didas::headroom::measure {netlist cell input point folder roles {sized {}}} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set devices [transistors $text $cell]
    covered $devices $roles $cell $sized

    set name [dict get $point name]
    set header [::didas::bench::header [dict get $point file] $name]
    set lines [concat [deck [file normalize $netlist] $cell $input $name $header] \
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
    return [dict create vdd [dict get $header vdd] temp [dict get $header temp] \
                nodes [dict filter $figures key node_*] margins [least $devices $figures $sized]]
}

# ---------------------------------------------------------------- worst point
# The least margin of each role over the points, with the point that gives
# it; of equal margins the earlier point is kept.  margins is a dict of
# point name to the margins that least returns.

proc ::didas::headroom::worst {margins roles} {
    set result {}
    foreach role $roles {
        set least ""
        dict for {name entry} $margins {
            if {![dict exists $entry $role]} {
                error "headroom: no margin of role $role at $name"
            }
            set value [lindex [dict get $entry $role] 0]
            if {$least eq "" || $value < [lindex $least 0]} {
                set least [list $value $name]
            }
        }
        if {$least eq ""} {
            error "headroom: no point to take the least margin of role $role from"
        }
        dict set result $role $least
    }
    return $result
}

# Every margin under the floor as {stage role point margin}, in the order
# of the results.  results is a dict of stage to point to what measure
# returns.

proc ::didas::headroom::failures {results} {
    set result {}
    dict for {stage points} $results {
        dict for {name figures} $points {
            set margins [dict get $figures margins]
            foreach role [below $margins] {
                lappend result [list $stage $role $name [lindex [dict get $margins $role] 0]]
            }
        }
    }
    return $result
}
