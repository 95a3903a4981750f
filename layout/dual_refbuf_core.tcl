# =============================================================================
# dual_refbuf_core.tcl  Magic layout generator of the core cell
# =============================================================================

source [file join [file dirname [info script]] refbuf_common.tcl]

# design values of the core in um
namespace eval ::refbuf {
    set rules [dict merge $rules {
        cell_gap       4.00
        core_channel   2.00
        supply_width   2.00
        signal_width   0.50
        track_space    0.60
        pin_length     2.00
        metal2_space   0.14
    }]
}

# ---------------------------------------------------------------- rows
# The children stand in one row, or in two rows about one channel.  Every
# split of the children into a lower and an upper row, in their own order,
# is scored by its estimated area times the square root of its aspect ratio,
# and the smallest is taken.

proc ::refbuf::core_rows {boxes channel} {
    set names [dict keys $boxes]
    set best ""
    for {set mask 0} {$mask < (1 << [llength $names]) - 1} {incr mask} {
        set rows {{} {}}
        set k 0
        foreach name $names {
            lset rows [expr {($mask >> $k) & 1}] end+1 $name
            incr k
        }
        set width 0.0
        set height [expr {2 * [rule edge] + $channel}]
        foreach row $rows {
            if {[llength $row] == 0} { continue }
            set across [expr {-[rule cell_gap]}]
            set high 0.0
            foreach name $row {
                lassign [dict get $boxes $name] x0 y0 x1 y1
                set across [expr {$across + $x1 - $x0 + [rule cell_gap]}]
                set high [expr {max($high, $y1 - $y0)}]
            }
            set width [expr {max($width, $across)}]
            set height [expr {$height + $high}]
        }
        set width [expr {$width + 2 * [rule edge]}]
        set aspect [expr {max($width, $height) / min($width, $height)}]
        set score [expr {$width * $height * sqrt($aspect)}]
        if {$best eq "" || $score < [lindex $best 0] - 1e-6} {
            set best [list $score $rows]
        }
    }
    return [lindex $best 1]
}

# Shift of the lower row to the right, the smallest in steps of 0.1 um, at
# which no pin of the lower row lies under a pin of another track in the
# upper row, so that their stubs cannot meet in the channel.  Two stubs of
# one track meet only around it, where they must overlap or keep the metal 2
# spacing (met2.2).  The divider's VSS has a track of its own, so a pin is
# named by its track, not by its net.
proc ::refbuf::row_shift {lower upper} {
    set clear [expr {[rule stub_width] + [rule track_space]}]
    set touch [rule stub_width]
    set apart [expr {[rule stub_width] + [rule metal2_space]}]
    for {set step 0} {$step <= 200} {incr step} {
        set shift [expr {$step * 0.1}]
        set free 1
        foreach {key x} $lower {
            foreach {other y} $upper {
                set distance [expr {abs($x + $shift - $y)}]
                if {$key ne $other && $distance < $clear} { set free 0 }
                if {$key eq $other && $distance >= $touch - 1e-9 && $distance < $apart - 1e-9} { set free 0 }
            }
        }
        if {$free} { return $shift }
    }
    error "layout: the pins of the core's two rows cannot be set apart"
}

# The track of a child's pin: the divider's VSS runs on its own.
proc ::refbuf::track_key {net instance} {
    expr {$net eq "VSS" && $instance eq "DIV" ? "DIV:VSS" : $net}
}

# ---------------------------------------------------------------- core
# The lower row stands with the tops of its children, where their pins are,
# on the channel; the upper row is flipped upside down so that its pins
# face the channel too.  The channel holds one metal 3 track for every net
# that joins two pins or more or is a port, and every port runs on its
# track to the left edge.  The divider's VSS takes a track of its own that
# meets the other VSS track only at the port, so that the return currents
# of the stages do not lift the divider's foot.

proc ::refbuf::draw_core {sizing library} {
    variable places
    set cell  $::didas::core::name
    set ports $::didas::core::ports
    set order {BIAS VREF DIV VCM}
    set cells {}
    foreach {instance child nets} $::didas::core::cells {
        dict set cells $instance [list $child $nets]
    }
    read_children $library [::didas::core::children $sizing]
    start $cell

    # pins and probes of every child in its own coordinates
    set boxes {}
    set child_pins {}
    set child_probes {}
    set counts {}
    foreach instance $order {
        lassign [dict get $cells $instance] child nets
        dict set boxes $instance [child_box $child]
        dict set child_pins $instance {}
        dict set child_probes $instance {}
        foreach net $nets port [::didas::core::ports_of $child] {
            dict lappend child_pins $instance [list $net [child_pin $child $port]]
            dict incr counts $net
            if {$port eq "V1"} {
                dict lappend child_probes $instance [list $net [child_pin $child $port]]
            }
        }
        if {[string match refbuf_stage_* $child]} {
            foreach probe $::didas::stage::probes {
                dict lappend child_probes $instance [list X${instance}_$probe [child_pin $child $probe]]
            }
        }
    }
    foreach net $::didas::core::probes {
        foreach instance $order {
            set found [lsearch -exact -index 0 -inline [dict get $child_pins $instance] $net]
            if {$found ne ""} {
                dict lappend child_probes $instance $found
                break
            }
        }
    }

    # tracks from the bottom of the channel, the divider's VSS next to the other
    set tracks {}
    set y [rule track_space]
    dict for {net count} $counts {
        if {$count < 2 && $net ni $ports} { continue }
        set width [rule [expr {$net in {VDD VSS} ? "supply_width" : "signal_width"}]]
        set keys [list $net]
        if {$net eq "VSS"} { lappend keys DIV:VSS }
        foreach key $keys {
            dict set tracks $key [list [expr {$y + $width / 2.0}] $width]
            set y [expr {$y + $width + [rule track_space]}]
        }
    }
    set channel [expr {$y - [rule track_space] + [rule core_channel]}]

    # rows, centred, the lower row shifted clear of the upper row's pins
    lassign [core_rows $boxes $channel] lower upper
    set row_width {}
    set row_height {}
    foreach row [list $lower $upper] {
        set across [expr {-[rule cell_gap]}]
        set high 0.0
        foreach instance $row {
            lassign [dict get $boxes $instance] x0 y0 x1 y1
            set across [expr {$across + $x1 - $x0 + [rule cell_gap]}]
            set high [expr {max($high, $y1 - $y0)}]
        }
        lappend row_width $across
        lappend row_height $high
    }
    set span    [tcl::mathfunc::max {*}$row_width]
    set line    [expr {[rule edge] + [lindex $row_height 0]}]
    set ceiling [expr {$line + $channel}]

    set columns {}
    foreach row [list $lower $upper] flipped {0 1} across $row_width {
        set x [expr {[rule edge] + ($span - $across) / 2.0}]
        foreach instance $row {
            lassign [dict get $boxes $instance] x0 y0 x1 y1
            dict set columns $instance [list $flipped [expr {$x - $x0}]]
            set x [expr {$x + $x1 - $x0 + [rule cell_gap]}]
        }
    }
    set below {}
    set above {}
    dict for {instance column} $columns {
        lassign $column flipped dx
        foreach entry [dict get $child_pins $instance] {
            lassign $entry net box
            set key [track_key $net $instance]
            set xc [expr {$dx + ([lindex $box 0] + [lindex $box 2]) / 2.0}]
            if {$flipped} { lappend above $key $xc } else { lappend below $key $xc }
        }
    }
    set shift [microns [units [row_shift $below $above]]]

    # children placed, and their pins in the core: instance x0 y0 x1 y1 facing
    set pins {}
    set probes {}
    dict for {instance column} $columns {
        lassign $column flipped dx
        lassign [dict get $cells $instance] child
        lassign [dict get $boxes $instance] x0 y0 x1 y1
        if {$flipped} {
            set dx [microns [units $dx]]
            box values [units [expr {$dx + $x0}]] [units $ceiling] [units [expr {$dx + $x0}]] [units $ceiling]
            getcell $child v child [units $x0] [units $y1] parent [units [expr {$dx + $x0}]] [units $ceiling]
            identify X$instance
            set dy [expr {$ceiling + $y1}]
        } else {
            set dx [microns [units [expr {$dx + $shift}]]]
            lassign [place $child X$instance [expr {$dx + $x0}] [expr {$line - ($y1 - $y0)}] $x0 $y0] dx dy
        }
        dict set places $instance [list $child]
        foreach kind {pins probes} {
            foreach entry [dict get [set child_$kind] $instance] {
                lassign $entry net box
                lassign $box px0 py0 px1 py1
                if {$flipped} {
                    set pin [list $instance [expr {$px0 + $dx}] [expr {$dy - $py1}] [expr {$px1 + $dx}] [expr {$dy - $py0}] down]
                } else {
                    set pin [list $instance {*}[moved $box $dx $dy] up]
                }
                if {$kind eq "pins"} { dict lappend pins $net $pin } else { dict set probes $net $pin }
            }
        }
    }
    set right [expr {[rule edge] + $span + $shift}]
    set top [expr {$ceiling + [lindex $row_height 1] + [rule edge]}]

    # stubs from the pins to their tracks
    set half [expr {[rule stub_width] / 2.0}]
    set reach {}
    dict for {net list} $pins {
        foreach pin $list {
            lassign $pin instance x0 y0 x1 y1 facing
            set key [track_key $net $instance]
            if {![dict exists $tracks $key]} { continue }
            set track [expr {$line + [lindex [dict get $tracks $key] 0]}]
            set xc [expr {($x0 + $x1) / 2.0}]
            via2 $xc $track
            if {$facing eq "up"} {
                paint_rect m2 [expr {$xc - $half}] $y0 [expr {$xc + $half}] [expr {$track + 0.19}]
            } else {
                paint_rect m2 [expr {$xc - $half}] [expr {$track - 0.19}] [expr {$xc + $half}] $y1
            }
            dict lappend reach $key $xc
        }
    }

    # tracks, the ports run to the left edge and the two VSS tracks join there
    dict for {key entry} $tracks {
        lassign $entry track width
        set track [expr {$line + $track}]
        set xs [dict get $reach $key]
        set left [expr {[lindex [split $key :] end] in $ports ? 0.0 : [tcl::mathfunc::min {*}$xs] - 0.25}]
        paint_rect m3 $left [expr {$track - $width / 2.0}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track + $width / 2.0}]
    }
    foreach net $ports {
        if {![dict exists $tracks $net]} {
            error "layout: port $net of $cell reaches no child"
        }
        lassign [dict get $tracks $net] track width
        set low  [expr {$line + $track - $width / 2.0}]
        set high [expr {$line + $track + $width / 2.0}]
        if {$net eq "VSS"} {
            set high [expr {$line + [lindex [dict get $tracks DIV:VSS] 0] + $width / 2.0}]
            paint_rect m3 0.0 $low [rule pin_length] $high
        }
        pin $net 0.0 $low [rule pin_length] $high metal3 $ports
    }

    # probe labels over the children's pins
    dict for {net pin} $probes {
        lassign $pin instance x0 y0 x1 y1
        paint_rect m2 $x0 $y0 $x1 $y1
        pin $net $x0 $y0 $x1 $y1 metal2 {}
    }

    check_placed [::didas::core::core_instances]
    return [list 0 0 [expr {$right + [rule edge]}] $top]
}

# ---------------------------------------------------------------- main

proc ::refbuf::main {} {
    set usage "REFBUF_SIZING=FILE REFBUF_LIBRARY=FOLDER REFBUF_GDS=FILE magic -dnull -noconsole -rcfile MAGICRC dual_refbuf_core.tcl"
    set library [setting REFBUF_LIBRARY $usage]
    set sizing [read_sizing $::refbuf::script $usage]
    write $::didas::core::name [draw_core $sizing $library]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
