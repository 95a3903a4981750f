# =============================================================================
# refbuf_common.tcl  Shared procedures of the Magic layout generators
# =============================================================================

namespace eval ::refbuf {
    variable grid    200
    variable fingers {}
    variable places  {}
    variable dummies 0
    variable nets    {}
    variable top     ""

    # design values in um
    variable rules {
        finger_gap     0.50
        ring_gap       0.70
        ring_width     0.50
        tap_height     0.50
        tap_metal      0.40
        tap_to_poly    0.60
        tap_reach     14.50
        tap_column     0.41
        channel_gap    0.50
        group_gap      1.00
        track_pitch    0.70
        track_width    0.34
        row_gap        0.40
        well_gap       2.00
        well_space     2.00
        well_margin    1.00
        spine_pitch    0.60
        spine_width    0.28
        stub_width     0.28
        stub_narrow    0.14
        spine_to_rows  2.00
        cap_gap        2.00
        cap_bus_gap    1.20
        cap_bus_width  2.00
        segment_gap    0.48
        jumper_width   0.40
        jumper_gap     0.30
        edge           1.00
    }
}

# ---------------------------------------------------------------- geometry

proc ::refbuf::rule {name} {
    variable rules
    return [dict get $rules $name]
}

proc ::refbuf::units {microns} {
    variable grid
    return [expr {round($microns * $grid)}]
}

proc ::refbuf::microns {units} {
    variable grid
    return [expr {double($units) / $grid}]
}

proc ::refbuf::paint_rect {layer x0 y0 x1 y1} {
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    paint $layer
}

proc ::refbuf::via1 {x y} {
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint_rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc ::refbuf::via2 {x y} {
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    paint_rect m3   [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$y + 0.17}]
}

proc ::refbuf::via3 {x y} {
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect m3   [expr {$x - 0.23}] [expr {$y - 0.19}] [expr {$x + 0.23}] [expr {$y + 0.19}]
    paint_rect m4   [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
}

# Selection box of one layer group inside a region of the edit cell, in um
proc ::refbuf::extent {layers x0 y0 x1 y1} {
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    select clear
    select area $layers
    set found [select bbox]
    select clear
    if {[llength $found] != 4 || [lindex $found 0] >= [lindex $found 2]} {
        error "layout: no $layers in region $x0 $y0 $x1 $y1"
    }
    return [lmap value $found {microns $value}]
}

# Box of the whole edit cell, in um
proc ::refbuf::cell_box {} {
    select top cell
    set found [lmap value [select bbox] {microns $value}]
    select clear
    return $found
}

# ---------------------------------------------------------------- devices
# One cell per finger size, drawn by the kit generator with a top gate
# contact only, so that every terminal can leave the finger upwards.

proc ::refbuf::finger {model w l} {
    variable fingers
    set name [string map {. p} [format "refbuf_%s_w%.2f_l%.2f" [lindex [split $model _] 0] $w $l]]
    if {[dict exists $fingers $name]} {
        return [dict get $fingers $name]
    }

    set device sky130_fd_pr__$model
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]]
    sky130::${device}_draw $parameters

    lassign [cell_box] x0 y0 x1 y1
    set half [expr {$l / 2.0}]
    set active [extent mvndiff,mvpdiff,mvndiffc,mvpdiffc,mvnmos,mvpmos $x0 $y0 $x1 $y1]
    set poly   [extent poly $x0 $y0 $x1 $y1]
    set drain  [extent m1 $x0 $y0 [expr {-$half}] $y1]
    set source [extent m1 $half $y0 $x1 $y1]
    set gate   [extent m1 [expr {-$half}] [lindex $active 3] $half $y1]

    set result [dict create \
        name   $name \
        left   [lindex $active 0] \
        right  [lindex $active 2] \
        bottom [lindex $poly 1] \
        top    [lindex $poly 3] \
        active $active \
        d      $drain \
        s      $source \
        g      $gate]
    dict set fingers $name $result
    load $::refbuf::top
    return $result
}

# A finger that a child read from its GDS already holds is taken as it is
# and is not saved again.
proc ::refbuf::capacitor {w l} {
    variable fingers
    set name [string map {. p} [format "refbuf_mim_w%.2f_l%.2f" $w $l]]
    if {[dict exists $fingers $name]} {
        return [dict get $fingers $name]
    }
    set drawn [expr {$name ni [cellname list allcells]}]
    if {$drawn} {
        cellname create $name
        load $name
        box values 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
            [dict create w $w l $l nx 1 ny 1]]
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $parameters
    } else {
        load $name
    }

    lassign [cell_box] x0 y0 x1 y1
    set plate [extent mimcap $x0 $y0 $x1 $y1]
    lassign $plate px0 py0 px1 py1
    set result [dict create name $name box [list $x0 $y0 $x1 $y1] plate $plate \
                    top [extent m4 $px0 $py0 $px1 $py1] drawn $drawn]
    if {$drawn} {
        dict set fingers $name $result
    }
    load $::refbuf::top
    return $result
}

# One resistor segment, drawn by the kit generator without a guard ring and
# centred on the origin, with its metal 1 pads at both ends.
proc ::refbuf::segment {model w l} {
    variable fingers
    set name [string map {. p} [format "refbuf_%s_w%.2f_l%.2f" [lindex [split $model _] 1] $w $l]]
    if {[dict exists $fingers $name]} {
        return [dict get $fingers $name]
    }
    set device sky130_fd_pr__$model
    cellname create $name
    load $name
    box values 0 0 0 0
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w $w l $l nx 1 m 1 guard 0]]
    sky130::${device}_draw $parameters

    lassign [cell_box] x0 y0 x1 y1
    set result [dict create \
        name   $name \
        box    [list $x0 $y0 $x1 $y1] \
        top    [extent m1 $x0 0 $x1 $y1] \
        bottom [extent m1 $x0 $y0 $x1 0]]
    dict set fingers $name $result
    load $::refbuf::top
    return $result
}

# Place a cell so that the point (left, bottom) of the cell lands on (x, y)
proc ::refbuf::place {cell instance x y left bottom} {
    set dx [units [expr {$x - $left}]]
    set dy [units [expr {$y - $bottom}]]
    box values $dx $dy $dx $dy
    getcell $cell child 0 0 parent $dx $dy
    identify $instance
    return [list [microns $dx] [microns $dy]]
}

# ---------------------------------------------------------------- floorplan
# Interleaves the fingers of several roles over a grid of rows.  Every role
# with an even count is placed point-symmetrically, so its centroid lies at
# the grid centre.  Single fingers left by odd counts take the innermost
# places.  Returns rows of {role index} slots, bottom row first.

proc ::refbuf::interleave {counts {rows 1}} {
    set total 0
    dict for {role count} $counts { incr total $count }
    if {$total % $rows != 0} {
        error "layout: $total fingers do not fill $rows rows"
    }
    set columns [expr {$total / $rows}]
    set pairs   [expr {$total / 2}]

    set slots [lrepeat $total {}]
    set wanted {}
    set singles {}
    dict for {role count} $counts {
        dict set wanted $role [expr {$count / 2}]
        if {$count % 2} { lappend singles $role }
    }
    set paired 0
    dict for {role count} $wanted { incr paired $count }

    # spread the pairs, preferring the role just placed on a tie
    set given {}
    dict for {role count} $wanted { dict set given $role 0 }
    set last ""
    for {set k 0} {$k < $paired} {incr k} {
        set best ""
        set most -1.0
        dict for {role count} $wanted {
            if {[dict get $given $role] >= $count} { continue }
            set deficit [expr {double($count) * ($k + 1) / $paired - [dict get $given $role]}]
            if {$deficit > $most + 1e-9 || (abs($deficit - $most) <= 1e-9 && $role eq $last)} {
                set best $role
                set most $deficit
            }
        }
        dict incr given $best
        set last $best
        lset slots $k $best
        lset slots [expr {$total - 1 - $k}] $best
    }

    # single fingers fill the middle
    set middle [lsearch -all -exact $slots {}]
    foreach role $singles position $middle {
        lset slots $position $role
    }

    set result {}
    set numbers {}
    for {set r 0} {$r < $rows} {incr r} {
        set row {}
        foreach role [lrange $slots [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]] {
            dict incr numbers $role
            lappend row [list $role [dict get $numbers $role]]
        }
        lappend result $row
    }
    return $result
}

proc ::refbuf::singles {roles} {
    return [lmap role $roles {list $role 1}]
}

# ---------------------------------------------------------------- taps
# A strip of substrate or well tap with its contacts up to metal 1.

proc ::refbuf::tap_strip {kind x0 y0 x1 y1} {
    if {$kind eq "n"} {
        set diffusion mvpsd
        set contact   mvpsc
    } else {
        set diffusion mvnsd
        set contact   mvnsc
    }
    paint_rect $diffusion $x0 $y0 $x1 $y1
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    if {$x1 - $x0 >= $y1 - $y0} {
        set a [expr {$x0 + 0.12}]
        set b [expr {$x1 - 0.12}]
        paint_rect $contact $a [expr {$yc - 0.085}] $b [expr {$yc + 0.085}]
        paint_rect li [expr {$a - 0.08}] [expr {$yc - 0.085}] [expr {$b + 0.08}] [expr {$yc + 0.085}]
        paint_rect mcon $a [expr {$yc - 0.085}] $b [expr {$yc + 0.085}]
        paint_rect m1 [expr {$a - 0.06}] [expr {$yc - 0.2}] [expr {$b + 0.06}] [expr {$yc + 0.2}]
    } else {
        set a [expr {$y0 + 0.12}]
        set b [expr {$y1 - 0.12}]
        paint_rect $contact [expr {$xc - 0.085}] $a [expr {$xc + 0.085}] $b
        paint_rect li [expr {$xc - 0.085}] [expr {$a - 0.08}] [expr {$xc + 0.085}] [expr {$b + 0.08}]
        paint_rect mcon [expr {$xc - 0.085}] $a [expr {$xc + 0.085}] $b
        paint_rect m1 [expr {$xc - 0.2}] [expr {$a - 0.06}] [expr {$xc + 0.2}] [expr {$b + 0.06}]
    }
}

# ---------------------------------------------------------------- reach
# The latch-up rules LU.2 and LU.3 want every diffusion within 15 um of a
# tap contact.  Every row has a strip below it and, where that one does not
# reach its fingers, a strip above.  The reach of a strip is taken from its
# middle and keeps a margin to the rule.  Heights are from the poly foot of
# the row.

# Diffusion of a finger cell: {bottom top}
proc ::refbuf::diffusion {cell} {
    lassign [dict get $cell active] x0 y0 x1 y1
    set foot [dict get $cell bottom]
    return [list [expr {$y0 - $foot}] [expr {$y1 - $foot}]]
}

# Top of the reach of the strip below a row
proc ::refbuf::reach_below {} {
    return [expr {[rule tap_reach] - [rule tap_height] / 2.0 - [rule tap_to_poly]}]
}

# Bottom of the reach of the strip above a row of the given height
proc ::refbuf::reach_above {height} {
    return [expr {$height + [rule ring_gap] + [rule tap_height] / 2.0 - [rule tap_reach]}]
}

# Whether a finger in a row of the given height needs the strip above, and
# whether the two strips reach all its diffusion
proc ::refbuf::finger_reach {cell height} {
    lassign [diffusion $cell] bottom top
    set below [reach_below]
    set above [reach_above $height]
    set needs [expr {$top > $below}]
    set reached [expr {!$needs || $above <= $below || $bottom >= $above}]
    return [list $needs $reached]
}

proc ::refbuf::finger_height {cell} {
    return [expr {[dict get $cell top] - [dict get $cell bottom]}]
}

proc ::refbuf::group_cells {devices group} {
    if {[dict get $group type] eq "line"} {
        set roles [dict get $group roles]
    } else {
        set roles [dict keys [dict get $group counts]]
    }
    return [lmap role $roles {slot_cell $devices [list $role 1]}]
}

# A group whose tallest row the strips below and above do not reach
proc ::refbuf::group_tapped {devices group} {
    set cells  [group_cells $devices $group]
    set height [tcl::mathfunc::max {*}[lmap cell $cells {finger_height $cell}]]
    foreach cell $cells {
        if {![lindex [finger_reach $cell $height] 1]} { return 1 }
    }
    return 0
}

# A group that the strip below its rows does not reach alone
proc ::refbuf::group_tall {devices group} {
    foreach cell [group_cells $devices $group] {
        if {[lindex [diffusion $cell] 1] > [reach_below]} { return 1 }
    }
    return 0
}

# Whether a row of {slot x} entries needs the strip above, and whether its
# strips and tap columns reach every finger
proc ::refbuf::row_reach {devices entries} {
    set height 0.0
    foreach entry $entries {
        set slot [lindex $entry 0]
        if {![is_column $slot]} {
            set height [expr {max($height, [finger_height [slot_cell $devices $slot]])}]
        }
    }
    set needs   0
    set reached 1
    set last [expr {[llength $entries] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        set slot [lindex $entries $k 0]
        if {[is_column $slot]} { continue }
        if {$k > 0 && $k < $last && [is_column [lindex $entries $k-1 0]] &&
            [is_column [lindex $entries $k+1 0]]} {
            continue
        }
        lassign [finger_reach [slot_cell $devices $slot] $height] wants reaches
        set needs   [expr {$needs || $wants}]
        set reached [expr {$reached && $reaches}]
    }
    return [list $needs $reached]
}

# ---------------------------------------------------------------- groups
# A group is a set of fingers drawn as a grid of rows: matched roles
# interleaved by interleave, or single devices in a line.  A matched group
# may name a dummy for each end of every row, and spare places left by a
# row count that does not divide its fingers take dummies of its first role.
# A group too tall for the strips below and above its rows has a tap column
# beside every finger, so its rows keep one finger pitch.

proc ::refbuf::matched {counts {ends {}}} {
    return [dict create type matched counts $counts ends $ends]
}

proc ::refbuf::line {roles} {
    return [dict create type line roles $roles]
}

proc ::refbuf::group_size {group} {
    if {[dict get $group type] eq "line"} {
        return [llength [dict get $group roles]]
    }
    return [tcl::mathop::+ {*}[dict values [dict get $group counts]]]
}

# Rows of a group, bottom first, as {role index} slots
proc ::refbuf::group_grid {group rows} {
    set grid [group_slots $group $rows]
    if {[dict exists $group taps] && [dict get $group taps]} {
        set column [list tap 0]
        set grid [lmap row $grid {
            concat [list $column] {*}[lmap slot $row {list $slot $column}]
        }]
    }
    return $grid
}

proc ::refbuf::group_slots {group rows} {
    set size    [group_size $group]
    set columns [expr {($size + $rows - 1) / $rows}]
    if {[dict get $group type] eq "line"} {
        set slots [singles [dict get $group roles]]
        set grid {}
        for {set r 0} {$r < $rows} {incr r} {
            set row [lrange $slots [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
            if {[llength $row] > 0} { lappend grid $row }
        }
        return $grid
    }

    set counts [dict get $group counts]
    set filler [list dummy [lindex [dict keys $counts] 0]]
    set spare  [expr {$rows * $columns - $size}]
    if {$spare > 0} { dict set counts spare $spare }
    set grid {}
    foreach row [interleave $counts $rows] {
        set row [lmap slot $row {expr {[lindex $slot 0] eq "spare" ? $filler : $slot}}]
        set ends [dict get $group ends]
        if {[llength $ends] == 2} {
            set row [concat [lrange $ends 0 0] $row [lrange $ends 1 1]]
        }
        lappend grid $row
    }
    return $grid
}

proc ::refbuf::slot_cell {devices slot} {
    return [finger {*}[device_of $devices $slot]]
}

proc ::refbuf::is_column {slot} {
    return [expr {[lindex $slot 0] eq "tap"}]
}

proc ::refbuf::slot_width {devices slot} {
    if {[is_column $slot]} {
        return [rule tap_column]
    }
    set cell [slot_cell $devices $slot]
    return [expr {[dict get $cell right] - [dict get $cell left]}]
}

proc ::refbuf::row_width {devices row} {
    set width [expr {-[rule finger_gap]}]
    foreach slot $row {
        set width [expr {$width + [slot_width $devices $slot] + [rule finger_gap]}]
    }
    return $width
}

proc ::refbuf::grid_width {devices grid} {
    return [tcl::mathfunc::max {*}[lmap row $grid {row_width $devices $row}]]
}

# Side of the square of the area that the fingers and capacitors take with
# their taps, channels and gaps, or the widest device if that is wider.
# Resistor segments stand beside the capacitors and are left out.
proc ::refbuf::square_width {devices} {
    set channel [expr {[rule tap_height] + [rule tap_to_poly] + [rule channel_gap] \
                       + 3 * [rule track_pitch] + [rule row_gap]}]
    set bus [expr {[rule cap_bus_gap] + [rule cap_bus_width] + [rule cap_gap]}]
    set area  0.0
    set least 0.0
    dict for {role device} $devices {
        if {[string match res_* [dict get $device model]]} { continue }
        if {[string match cap_* [dict get $device model]]} {
            lassign [dict get [capacitor [dict get $device w] [dict get $device l]] box] x0 y0 x1 y1
            set width  [expr {$x1 - $x0 + [rule cap_gap]}]
            set height [expr {$y1 - $y0 + $bus}]
        } else {
            set cell [finger [dict get $device model] [dict get $device w] [dict get $device l]]
            set width  [expr {[dict get $cell right] - [dict get $cell left] + [rule finger_gap]}]
            set height [expr {[dict get $cell top] - [dict get $cell bottom] + $channel}]
        }
        set area  [expr {$area + [dict get $device fingers] * $width * $height}]
        set least [expr {max($least, $width)}]
    }
    return [expr {max($least, sqrt($area))}]
}

# ---------------------------------------------------------------- bands
# A band is a stack of rows of one kind on one well net, holding groups
# side by side.  A section of the floorplan is packed into bands from the
# bottom up: each group takes the fewest rows that fit it into the width,
# and joins the band below where the band, with every group wrapped to the
# band's row count, still fits and is no taller than the two bands apart.
# Where the strips of the joined band would not reach every finger, its
# groups that reach above the strip below take tap columns.  A band with a
# ring closes a tap ring around all its rows.

proc ::refbuf::band_supply {band} {
    if {[dict exists $band supply]} {
        return [dict get $band supply]
    }
    return [expr {[dict get $band kind] eq "n" ? "VSS" : "VDD"}]
}

proc ::refbuf::band_ring {band} {
    return [expr {[dict exists $band ring] && [dict get $band ring]}]
}

# Row count of a group up to most: the narrowest, then the fewest spares
proc ::refbuf::best_rows {group most} {
    set size [group_size $group]
    set best 1
    set least ""
    for {set rows 1} {$rows <= min($most, $size)} {incr rows} {
        set columns [expr {($size + $rows - 1) / $rows}]
        set score [list $columns [expr {$rows * $columns - $size}]]
        if {$least eq "" || [lindex $score 0] < [lindex $least 0] ||
            ([lindex $score 0] == [lindex $least 0] && [lindex $score 1] < [lindex $least 1])} {
            set best $rows
            set least $score
        }
    }
    return $best
}

# Fewest rows that fit a group into the width, or one finger a row
proc ::refbuf::fit_rows {devices group width} {
    set size [group_size $group]
    for {set rows 1} {$rows < $size} {incr rows} {
        if {[grid_width $devices [group_grid $group $rows]] <= $width} { break }
    }
    return $rows
}

# Grids of groups wrapped to a band of rows, and their width side by side
proc ::refbuf::shelf {devices groups rows} {
    set grids [lmap group $groups {group_grid $group [best_rows $group $rows]}]
    set width [expr {([llength $grids] - 1) * [rule group_gap]}]
    foreach grid $grids {
        set width [expr {$width + [grid_width $devices $grid]}]
    }
    return [list $grids $width]
}

proc ::refbuf::pack_section {devices topology section width} {
    set frame [expr {[band_ring $section] ? 2 * ([rule ring_width] + [rule ring_gap]) : 0.0}]
    set room  [expr {$width - $frame}]
    set base  [dict remove $section groups]

    set bands  {}
    set groups {}
    set rows   1
    foreach group [dict get $section groups] {
        dict set group taps [group_tapped $devices $group]
        set need [fit_rows $devices $group $room]
        if {[llength $groups] > 0} {
            set below [dict merge $base [dict create grids [lindex [shelf $devices $groups $rows] 0]]]
            set alone [dict merge $base [dict create grids [lindex [shelf $devices [list $group] $need] 0]]]
            set joining [concat $groups [list $group]]
            lassign [shelf $devices $joining [expr {max($rows, $need)}]] grids used
            set joined [dict merge $base [dict create grids $grids]]
            if {![band_reached $devices $topology $joined]} {
                set joining [lmap member $joining {
                    if {[group_tall $devices $member]} { dict set member taps 1 }
                    set member
                }]
                lassign [shelf $devices $joining [expr {max($rows, $need)}]] grids used
                set joined [dict merge $base [dict create grids $grids]]
            }
            if {$used <= $room && [band_height $devices $topology $joined] <=
                [band_height $devices $topology $below] + [band_height $devices $topology $alone]} {
                set groups $joining
                set rows [expr {max($rows, $need)}]
                continue
            }
            lappend bands $below
        }
        set groups [list $group]
        set rows $need
    }
    lappend bands [dict merge $base [dict create grids [lindex [shelf $devices $groups $rows] 0]]]
    return $bands
}

# Net count of the channel above a row of {slot x} entries
proc ::refbuf::row_tracks {topology supply entries} {
    set nets {}
    foreach entry $entries {
        set role [lindex $entry 0 0]
        if {$role in {dummy tap}} { continue }
        lassign [dict get $topology $role] drain gate source
        set wanted [list $drain $source]
        if {!($gate eq $supply && $drain eq $supply && $source eq $supply)} {
            lappend wanted $gate
        }
        foreach net $wanted {
            if {$net ne $supply && $net ni $nets} { lappend nets $net }
        }
    }
    return [llength $nets]
}

# Places of a band's rows from the left edge given.  Every row of a group is
# centred in the group's own column, and the rows share one pitch, so that
# interleaved roles keep their centroids in both axes.  Returns the {slot x}
# entries of every row, the pitch, the right edge of the fingers and which
# rows have a strip above them, the last row of a ring always.
proc ::refbuf::band_rows {devices topology band left} {
    set supply [band_supply $band]
    set grids  [dict get $band grids]
    if {[band_ring $band]} { set left [expr {$left + [rule ring_width] + [rule ring_gap]}] }

    # columns of the groups, left to right
    set columns {}
    set x $left
    foreach grid $grids {
        set width [grid_width $devices $grid]
        lappend columns [list $x $width]
        set x [expr {$x + $width + [rule group_gap]}]
    }
    set right [expr {$x - [rule group_gap]}]
    set count [tcl::mathfunc::max {*}[lmap grid $grids {llength $grid}]]

    # places of every row, and the pitch of the tallest row, strips and channel
    set lines  {}
    set strips {}
    set pitch  0.0
    for {set r 0} {$r < $count} {incr r} {
        set entries {}
        set height 0.0
        foreach grid $grids column $columns {
            if {$r >= [llength $grid]} { continue }
            set row [lindex $grid $r]
            lassign $column cx cw
            set x [microns [units [expr {$cx + ($cw - [row_width $devices $row]) / 2.0}]]]
            foreach slot $row {
                lappend entries [list $slot $x]
                set x [expr {$x + [slot_width $devices $slot] + [rule finger_gap]}]
                if {![is_column $slot]} {
                    set height [expr {max($height, [finger_height [slot_cell $devices $slot]])}]
                }
            }
        }
        set strip [expr {[lindex [row_reach $devices $entries] 0] || ([band_ring $band] && $r == $count - 1)}]
        lappend lines  $entries
        lappend strips $strip
        set span [expr {[rule tap_height] + [rule tap_to_poly] + $height + [rule channel_gap] \
                        + [row_tracks $topology $supply $entries] * [rule track_pitch] + [rule row_gap]}]
        if {$strip} {
            set span [expr {$span + [rule ring_gap] + [rule tap_height]}]
        }
        set pitch [expr {max($pitch, $span)}]
    }
    set pitch [microns [expr {int(ceil([units $pitch]))}]]
    return [list $lines $pitch $right $strips]
}

proc ::refbuf::band_height {devices topology band} {
    lassign [band_rows $devices $topology $band 0.0] lines pitch
    return [expr {[llength $lines] * $pitch}]
}

# Whether the strips and tap columns of a band reach every finger
proc ::refbuf::band_reached {devices topology band} {
    lassign [band_rows $devices $topology $band 0.0] lines
    foreach entries $lines {
        if {![lindex [row_reach $devices $entries] 1]} { return 0 }
    }
    return 1
}

# Draws a band from its bottom y.  Returns the top reached, the right edge
# and the band's well.
proc ::refbuf::draw_band {devices topology band y xstart spines} {
    set kind   [dict get $band kind]
    set supply [band_supply $band]
    set ring   [band_ring $band]
    lassign [band_rows $devices $topology $band $xstart] lines pitch right strips
    set count [llength $lines]
    if {![band_reached $devices $topology $band]} {
        error "layout: a band of $::refbuf::top has fingers beyond the reach of its taps"
    }

    # rows, their tap strips tied to the supply spine, and their channels
    if {$ring} {
        set strip_left  $xstart
        set strip_right [expr {$right + [rule ring_gap] + [rule ring_width]}]
    } else {
        set strip_left  [expr {$xstart - 0.3}]
        set strip_right [expr {$right + 0.3}]
    }
    set xs  [dict get $spines $supply]
    set top $y
    for {set r 0} {$r < $count} {incr r} {
        set y0 [expr {$y + $r * $pitch}]
        set tap_mid [expr {$y0 + [rule tap_height] / 2.0}]
        set drawn [draw_row $devices $topology $kind $supply [lindex $lines $r] $y0]
        tap_strip $kind $strip_left $y0 $strip_right [expr {$y0 + [rule tap_height]}]
        paint_rect m1 [expr {$xs - 0.2}] [expr {$tap_mid - 0.2}] [expr {$strip_left + 0.3}] [expr {$tap_mid + 0.2}]
        via1 $xs $tap_mid
        spine_reach $supply $tap_mid

        # strip above the row
        set row_top [dict get $drawn top]
        if {[lindex $strips $r]} {
            set strip [expr {$row_top + [rule ring_gap]}]
            set row_top [expr {$strip + [rule tap_height]}]
            set strip_mid [expr {$strip + [rule tap_height] / 2.0}]
            tap_strip $kind $strip_left $strip $strip_right $row_top
            paint_rect m1 [expr {$xs - 0.2}] [expr {$strip_mid - 0.2}] [expr {$strip_left + 0.3}] [expr {$strip_mid + 0.2}]
            via1 $xs $strip_mid
            spine_reach $supply $strip_mid
            if {$ring && $r == $count - 1} {
                foreach side [list $strip_left [expr {$strip_right - [rule ring_width]}]] {
                    tap_strip $kind $side $y [expr {$side + [rule ring_width]}] $row_top
                }
            }
        }
        set devices_top $row_top
        set end [draw_channel [dict get $drawn requests] [expr {$row_top + [rule channel_gap]}] $spines]
        set top [expr {max($top, $end + [rule row_gap])}]
    }

    set margin [rule well_margin]
    set well [list [expr {$strip_left - $margin}] [expr {$y - $margin}] \
                  [expr {$strip_right + $margin}] [expr {$devices_top + $margin}]]
    return [dict create top $top right $strip_right well $well]
}

# ---------------------------------------------------------------- rows
# Draws one row of fingers and tap columns at the given places above its
# tap strip.  Terminals on the row's own supply drop to the strip in metal 1; every
# other terminal is returned as a request {net x y stub} for the routing
# channel above the row, stub being the width of its metal 2.  Devices map each role to its model and size, topology each
# role to its terminals, whose bulk must be the row's supply.

proc ::refbuf::device_of {devices slot} {
    lassign $slot role index
    if {$role eq "dummy"} {
        set role $index
    }
    set device [dict get $devices $role]
    return [list [dict get $device model] [dict get $device w] [dict get $device l]]
}

proc ::refbuf::draw_row {devices topology kind supply entries y0} {
    variable places
    variable dummies
    set tap_mid [expr {$y0 + [rule tap_height] / 2.0}]
    set base    [expr {$y0 + [rule tap_height] + [rule tap_to_poly]}]

    # tap columns up to the diffusion of the fingers beside them
    set last [expr {[llength $entries] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $entries $k] slot left
        if {![is_column $slot]} { continue }
        set reach 0.0
        foreach side [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$side < 0 || $side > $last || [is_column [lindex $entries $side 0]]} { continue }
            set reach [expr {max($reach, [lindex [diffusion [slot_cell $devices [lindex $entries $side 0]]] 1])}]
        }
        tap_strip $kind $left $y0 [expr {$left + [rule tap_column]}] [expr {$base + $reach}]
    }

    set requests {}
    set top $base
    foreach entry $entries {
        lassign $entry slot left
        if {[is_column $slot]} { continue }
        set cell [slot_cell $devices $slot]
        lassign $slot role index
        if {$role eq "dummy"} {
            set name [string toupper $index]_DUMMY_[incr dummies]
            set nets [list $supply $supply $supply]
        } else {
            set terminals [dict get $topology $role]
            if {[lindex $terminals 3] ne $supply} {
                error "layout: $role has its bulk on [lindex $terminals 3], not on $supply of its row"
            }
            set name [string toupper $role]_$index
            set nets [lrange $terminals 0 2]
            dict set places $name [list $role $index]
        }
        lassign [place [dict get $cell name] $name $left $base [dict get $cell left] [dict get $cell bottom]] ox oy
        set top [expr {max($top, $oy + [dict get $cell top])}]

        # stubs of the minimum width where the terminals crowd a short gate
        set centres [lmap terminal {d g s} {
            lassign [dict get $cell $terminal] a b c d
            expr {($a + $c) / 2.0}
        }]
        set crowded [expr {min([lindex $centres 1] - [lindex $centres 0], [lindex $centres 2] - [lindex $centres 1])}]
        set stub [expr {$crowded < [rule stub_width] + 0.17 ? [rule stub_narrow] : [rule stub_width]}]

        lassign $nets drain gate source
        foreach terminal {d s} net [list $drain $source] {
            lassign [dict get $cell $terminal] a b c d
            set x0 [expr {$ox + $a}]
            set x1 [expr {$ox + $c}]
            set yb [expr {$oy + $b}]
            set yt [expr {$oy + $d}]
            set xc [expr {($x0 + $x1) / 2.0}]
            if {$net eq $supply} {
                paint_rect m1 $x0 $tap_mid $x1 [expr {$yb + 0.01}]
            } else {
                set y [expr {$yt - $yb > 1.0 ? $yt - 0.3 : ($yb + $yt) / 2.0}]
                lappend requests [list $net $xc $y $stub]
            }
        }
        lassign [dict get $cell g] a b c d
        if {$gate eq $supply && $drain eq $supply && $source eq $supply} {
            lassign [dict get $cell d] dx0 dy0 dx1 dy1
            lassign [dict get $cell s] sx0 sy0 sx1 sy1
            paint_rect m1 [expr {$ox + $dx0}] [expr {$oy + $dy1 - 0.01}] [expr {$ox + $dx1}] [expr {$oy + $d}]
            paint_rect m1 [expr {$ox + $sx0}] [expr {$oy + $sy1 - 0.01}] [expr {$ox + $sx1}] [expr {$oy + $d}]
            paint_rect m1 [expr {$ox + $dx0}] [expr {$oy + $b}] [expr {$ox + $sx1}] [expr {$oy + $d}]
        } else {
            lappend requests [list $gate [expr {$ox + ($a + $c) / 2.0}] [expr {$oy + ($b + $d) / 2.0}] $stub]
        }
    }
    return [dict create top $top requests $requests]
}

# ---------------------------------------------------------------- channels
# One metal 3 track per net above each row.  Metal 2 stubs rise from the
# terminals to their track, and each track runs left to its net's spine.

proc ::refbuf::spine_reach {net y} {
    variable nets
    if {[dict exists $nets $net]} {
        lassign [dict get $nets $net] low high
        dict set nets $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set nets $net [list $y $y]
    }
}

proc ::refbuf::draw_channel {requests bottom spines} {
    set order {}
    foreach request $requests {
        set net [lindex $request 0]
        if {$net ni $order} { lappend order $net }
    }
    set tracks {}
    set k 0
    foreach net $order {
        dict set tracks $net [expr {$bottom + [rule track_width] / 2.0 + $k * [rule track_pitch]}]
        incr k
    }

    set reach {}
    foreach request $requests {
        lassign $request net x y stub
        set track [dict get $tracks $net]
        set half [expr {$stub / 2.0}]
        via1 $x $y
        paint_rect m2 [expr {$x - $half}] [expr {$y - 0.18}] [expr {$x + $half}] [expr {$track + 0.19}]
        via2 $x $track
        if {![dict exists $reach $net] || [dict get $reach $net] < $x} {
            dict set reach $net $x
        }
    }

    set half [expr {[rule track_width] / 2.0}]
    foreach net $order {
        set track [dict get $tracks $net]
        set xs [dict get $spines $net]
        paint_rect m3 [expr {$xs - 0.2}] [expr {$track - $half}] [expr {[dict get $reach $net] + 0.2}] [expr {$track + $half}]
        via2 $xs $track
        spine_reach $net $track
    }
    return [expr {$bottom + [llength $order] * [rule track_pitch]}]
}

# ---------------------------------------------------------------- spines
# One metal 2 spine per net at the left edge, signal nets first.

proc ::refbuf::spine_order {topology} {
    set order {}
    dict for {role terminals} $topology {
        foreach net $terminals {
            if {$net ni $order && $net ni {VDD VSS}} { lappend order $net }
        }
    }
    return [concat $order VDD VSS]
}

# Returns the spine of each net and the left edge of the rows.
proc ::refbuf::spines {order} {
    set spines {}
    set x [expr {[rule edge] + [rule spine_pitch] / 2.0}]
    foreach net $order {
        dict set spines $net $x
        set x [expr {$x + [rule spine_pitch]}]
    }
    return [list $spines [expr {$x - [rule spine_pitch] + [rule spine_to_rows]}]]
}

# Bands and their channels from the bottom up, NMOS first.  Neighbouring
# PMOS bands on one well net share an n-well; a band on another well net
# gets its own, at the well spacing.  Returns the height reached and the
# right edge.
proc ::refbuf::draw_bands {devices topology plan y xstart spines} {
    set right $xstart
    set kind  n
    set wells {}
    foreach band $plan {
        set supply [band_supply $band]
        if {[dict get $band kind] ne $kind} {
            set y [expr {$y + [rule well_gap]}]
            set kind [dict get $band kind]
        } elseif {$kind eq "p" && [llength $wells] > 0 && [lindex $wells end 0] ne $supply} {
            set y [expr {max($y, [lindex $wells end 1 3] + [rule well_space] + [rule well_margin])}]
        }
        set drawn [draw_band $devices $topology $band $y $xstart $spines]
        if {$kind eq "p"} {
            set well [dict get $drawn well]
            if {[llength $wells] > 0 && [lindex $wells end 0] eq $supply} {
                lassign [lindex $wells end 1] x0 y0 x1 y1
                lassign $well a b c d
                set well [list [expr {min($x0, $a)}] [expr {min($y0, $b)}] [expr {max($x1, $c)}] [expr {max($y1, $d)}]]
                lset wells end [list $supply $well]
            } else {
                lappend wells [list $supply $well]
            }
        }
        set right [expr {max($right, [dict get $drawn right])}]
        set y [dict get $drawn top]
    }
    foreach well $wells {
        paint_rect nwell {*}[lindex $well 1]
    }
    return [list $y $right]
}

# Runs every spine up to the top edge where its net is a port or a probe,
# and labels it there; ports are numbered in the order given.
proc ::refbuf::draw_spines {order spines top ports probes} {
    variable nets
    set half [expr {[rule spine_width] / 2.0}]
    foreach net $order {
        if {![dict exists $nets $net]} {
            error "layout: net $net of $::refbuf::top is never connected"
        }
        lassign [dict get $nets $net] low high
        set labelled [expr {$net in $ports || $net in $probes}]
        if {$labelled} { set high [expr {$top - 0.3}] }
        set xs [dict get $spines $net]
        paint_rect m2 [expr {$xs - $half}] [expr {$low - 0.19}] [expr {$xs + $half}] [expr {$high + 0.19}]
        if {$labelled} {
            pin $net [expr {$xs - $half}] [expr {$high - 0.1}] [expr {$xs + $half}] [expr {$high + 0.19}] metal2 $ports
        }
    }
}

# Labels a net on metal, and makes it a port if it is one of ports.
proc ::refbuf::pin {net x0 y0 x1 y1 layer ports} {
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    label $net c $layer
    set number [lsearch -exact $ports $net]
    if {$number >= 0} { port make [expr {$number + 1}] }
}

# Every schematic instance placed exactly once
proc ::refbuf::check_placed {instances} {
    variable places
    set wanted [lsort [lmap instance $instances {dict get $instance name}]]
    set drawn  [lsort [dict keys $places]]
    if {$wanted ne $drawn} {
        error "layout: placed devices differ from the schematic of $::refbuf::top"
    }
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

# ---------------------------------------------------------------- run
# Shared main of the generators: reads the settings from the environment and
# the sizing file, draws the cell and writes every cell as .mag into the
# working folder and the tree as GDS.

proc ::refbuf::setting {name usage} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "layout: $name is not set (usage: $usage)"
    }
    return $::env($name)
}

proc ::refbuf::read_sizing {script usage} {
    set source [setting REFBUF_SIZING $usage]
    setting REFBUF_GDS $usage
    set root [file dirname [file dirname $script]]
    lappend ::auto_path [file join $root didas]
    package require didas
    return [::didas::sizing::read $source]
}

proc ::refbuf::start {cell} {
    variable places
    variable dummies
    variable nets
    variable top
    set places {}
    set dummies 0
    set nets {}
    set top $cell
    snap internal
    drc off
    cellname create $cell
    load $cell
}

proc ::refbuf::write {cell extent} {
    variable fingers
    load $cell
    puts "layout: $cell [llength [dict keys $::refbuf::places]] devices, [lmap v $extent {format %.2f $v}] um"
    foreach name [concat [dict keys $fingers] $cell] {
        load $name
        save $name
    }
    gds write $::env(REFBUF_GDS)
}

proc ::refbuf::finish {main} {
    if {[catch $main message]} {
        puts stderr $message
        exit 1
    }
    quit -noprompt
}
