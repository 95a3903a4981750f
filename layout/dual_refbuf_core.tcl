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
    }]
}

# ---------------------------------------------------------------- children
# The children are read from the GDS that their own generators wrote, and
# are written back unchanged.

proc ::refbuf::read_children {library cells} {
    gds readonly true
    gds noduplicates true
    foreach cell $cells {
        set path [file join $library $cell.gds]
        if {![file readable $path]} {
            error "layout: cannot read the child layout '$path'"
        }
        gds read $path
        if {$cell ni [cellname list allcells]} {
            error "layout: '$path' does not hold the cell $cell"
        }
    }
}

# Label box of a child's pin in the child's own coordinates, in um
proc ::refbuf::child_pin {cell net} {
    load $cell
    box values 0 0 0 0
    findlabel $net
    set found [lmap value [box values] {microns $value}]
    load $::refbuf::top
    lassign $found x0 y0 x1 y1
    if {$x0 == $x1 && $y0 == $y1} {
        error "layout: the child $cell has no pin $net"
    }
    return $found
}

proc ::refbuf::moved {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

proc ::refbuf::child_box {cell} {
    load $cell
    set found [cell_box]
    load $::refbuf::top
    return $found
}

# ---------------------------------------------------------------- core
# The children stand in one row, tops aligned, with their pins on metal 2
# at the top edge.  A channel above them holds one metal 3 track for every
# net that joins two pins or more, and each port of the core rises from
# one pin of its net to the top edge.  VSS rises from the divider, so that
# the return currents of the stages do not lift the divider's foot.

proc ::refbuf::draw_core {sizing library} {
    variable places
    set cell  $::didas::core::name
    set ports $::didas::core::ports
    set cells {}
    foreach {instance child nets} $::didas::core::cells {
        dict set cells $instance [list $child $nets]
    }
    read_children $library [lrange [::didas::core::cell_names $sizing] 0 end-1]
    start $cell

    # children in one row, left to right
    set boxes {}
    set high 0.0
    dict for {instance entry} $cells {
        set box [child_box [lindex $entry 0]]
        dict set boxes $instance $box
        set high [expr {max($high, [lindex $box 3] - [lindex $box 1])}]
    }
    set line [expr {[rule edge] + $high}]
    set x [rule edge]
    set pins {}
    set probes {}
    foreach instance {BIAS VREF DIV VCM} {
        lassign [dict get $cells $instance] child nets
        lassign [dict get $boxes $instance] x0 y0 x1 y1
        lassign [place $child X$instance $x [expr {$line - ($y1 - $y0)}] $x0 $y0] dx dy
        dict set places $instance [list $child]
        foreach net $nets port [::didas::core::ports_of $child] {
            set pin [list $instance {*}[moved [child_pin $child $port] $dx $dy]]
            dict lappend pins $net $pin
            if {$port eq "V1" || ($net in $::didas::core::probes && ![dict exists $probes $net])} {
                dict set probes $net $pin
            }
        }
        if {[string match refbuf_stage_* $child]} {
            foreach probe $::didas::stage::probes {
                dict set probes X${instance}_$probe [list $instance {*}[moved [child_pin $child $probe] $dx $dy]]
            }
        }
        set x [expr {$x + $x1 - $x0 + [rule cell_gap]}]
    }
    set right [expr {$x - [rule cell_gap]}]

    # tracks of the nets with two pins or more
    set y [expr {$line + [rule core_channel]}]
    set tracks {}
    dict for {net list} $pins {
        if {[llength $list] < 2} { continue }
        set width [rule [expr {$net in {VDD VSS} ? "supply_width" : "signal_width"}]]
        dict set tracks $net [list [expr {$y + $width / 2.0}] $width]
        set y [expr {$y + $width + [rule track_space]}]
    }
    set top [expr {$y - [rule track_space] + [rule pin_length]}]

    # the pin each port rises from
    set anchors {}
    foreach net $ports {
        if {![dict exists $pins $net]} {
            error "layout: port $net of $cell reaches no child"
        }
        set anchor [lindex [dict get $pins $net] 0]
        foreach pin [dict get $pins $net] {
            if {$net eq "VSS" && [lindex $pin 0] eq "DIV"} { set anchor $pin }
        }
        dict set anchors $net $anchor
    }

    # stubs from the pins, tracks, and the ports at the top edge
    set half [expr {[rule stub_width] / 2.0}]
    dict for {net list} $pins {
        set xs {}
        foreach pin $list {
            lassign $pin instance x0 y0 x1 y1
            set xc [expr {($x0 + $x1) / 2.0}]
            lappend xs $xc
            set reach $y1
            if {[dict exists $tracks $net]} {
                set track [lindex [dict get $tracks $net] 0]
                via2 $xc $track
                set reach [expr {$track + 0.19}]
            }
            if {[dict exists $anchors $net] && [dict get $anchors $net] eq $pin} {
                set reach [expr {$top - 0.11}]
                pin $net [expr {$xc - $half}] [expr {$top - 0.4}] [expr {$xc + $half}] $reach metal2 $ports
            }
            paint_rect m2 [expr {$xc - $half}] $y0 [expr {$xc + $half}] $reach
        }
        if {[dict exists $tracks $net]} {
            lassign [dict get $tracks $net] track width
            paint_rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$track - $width / 2.0}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$track + $width / 2.0}]
        }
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
    if {![dict exists $sizing core]} {
        error "layout: the sizing $::env(REFBUF_SIZING) has no core"
    }
    write $::didas::core::name [draw_core $sizing $library]
}

set ::refbuf::script [file normalize [info script]]
::refbuf::finish ::refbuf::main
