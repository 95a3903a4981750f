# =============================================================================
# size.tcl  Sizing of both stages from the datasheet, tables and matching
# =============================================================================

namespace eval ::didas::size {
    # Fixed choices of the topology.  Currents are whole multiples of the
    # IBIAS unit, because every branch mirrors it in repeated fingers.
    # comp_most bounds the MIM fingers at G that a knob or the closure may
    # ask for: 64 fingers of 1.8 pF give about 115 pF, more than the 100 pF
    # output array and more than twice the 26 fingers of the closed design.
    # mim_density (F/um2) and mim_edge (um) are the kit's sw_cap_mim_ca and
    # sw_cap_mim_dw at tt.  The decoupling arrays are counted as the kit's
    # model reads a finger: mim_density x (W + mim_edge) x (L + mim_edge).
    # Lengths are in um.  Every drawn length of a 5 V FET keeps edge_margin
    # from the model bin edges of the tables, and a length chosen on the
    # length_step grid steps up off an edge.
    # A bias mirror of short channel passes VDD ripple into IBIAS, which N3
    # and N4 copy onto the outputs, so that both stages missed the 6 dB of
    # PSRR margin with such a source before the filter.  The filter of
    # filter_ohm in the gate line of the stages named in filtered makes a
    # pole of tens of kHz with their gate capacitance of a few pF, below the
    # 200 kHz row.  segment_most (um) keeps each filter segment with its
    # heads and jumpers beside one MIM finger of the array.
    # divider_length (um) bounds a divider segment, because the divider
    # stands its segments side by side: at k = 4 the least count, 8
    # segments of 539 um, drew a divider 551 um tall and the core half as
    # large again.  The matching load is even, because half of it stands
    # inside each end dummy so that it shares the halves' centroid.
    # The current budget is taken at the greatest IBIAS of the datasheet.
    # It reads about 6 % under the simulated supply current (65.0 uA
    # against 69.1 uA at ff_hot and 1 uA on the sizing before the IBIAS
    # range), so current_share keeps that much of the limit back, and the
    # closure simulates the current at the greatest IBIAS as well.
    variable rules {
        mirror_ratio     3
        tail_units       {vref 4 vcm 2}
        replica_units    4
        vcm_slew_share   0.25
        sigma_factor     3.8
        margin           1.4
        divider_share    0.01
        divider_least    8
        divider_most     98
        divider_length   150.0
        finger_most      25.0
        pair_length      9.0
        follower_length  9.0
        cascode_length   1.2
        length_step      0.5
        edge_margin      0.1
        cascode_most     50.0
        mirror_gm_id     6.0
        sink_aspect      0.5
        mim_side         30.0
        mim_density      2.0e-15
        mim_edge         0.15
        peaking_margin   1.0
        psrr_margin_db   6.0
        psrr_frequency   200e3
        bypass_fingers   6
        vref_sink_least  4
        current_share    0.94
        comp_most        64
        filtered         {vref vcm}
        filter_model     res_xhigh_po_0p35
        filter_ohm       1.0e6
        segment_most     20.0
    }

    # sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (um) of the kit's high and
    # low capacitor corners, for the report of the decoupling arrays
    variable mim_corners {
        cap-high {density 2.23e-15  edge 0.245}
        cap-low  {density 1.78e-15  edge 0.055}
    }

    # Bias of each family at tt for the lookups: device, VDS, VSB.
    variable bias {
        pair      {pfet_g5v0d10v5 0.7 0.0}
        load      {nfet_g5v0d10v5 1.2 0.0}
        mirror    {pfet_g5v0d10v5 0.7 0.0}
        follower  {nfet_g5v0d10v5 1.2 @level}
        sink      {nfet_g5v0d10v5 @level 0.0}
    }

    # Devices that no matching term sizes.  The shared bias mirror runs at
    # L = 9: at L = 2 its output conductance let VDD ripple into both IBIAS
    # currents, which the slow loops passed to the outputs at 200 kHz.  The
    # lengths sit above the bin edges at 2, 4 and 8 um, in the upper bin,
    # which a literal L = 2 took under the sign-off's HSPICE compatibility.
    # bias_pcdiode is the weakest PMOS of the stage, so that the wide-swing
    # bias VBPC leaves the VREF OTA's output mirror, at 3 uA a finger, over
    # 100 mV above its VDSAT at every corner and crossing; the VCM mirror
    # runs at a lower density and keeps more.  bias_casbot sets VCAS
    # between two margins: bias_cas above it needs VDD - VCAS over its VDSAT
    # at fs, -40 C and 3.0 V, and N1 and N2 below the cascodes need VCAS
    # high at sf, 125 C and 3.0 V.
    variable fixed {
        bias_pdiode  {model pfet_g5v0d10v5  w 4.0   l 2.5   fingers 1}
        bias_pcdiode {model pfet_g5v0d10v5  w 1.25  l 9.0   fingers 1}
        bias_nc      {model pfet_g5v0d10v5  w 4.0   l 2.5   fingers 1}
        bias_ncdiode {model nfet_g5v0d10v5  w 1.0   l 9.0   fingers 1}
        bias_cas     {model pfet_g5v0d10v5  w 4.0   l 2.5   fingers 1}
        bias_castop  {model nfet_g5v0d10v5  w 2.0   l 4.5   fingers 1}
        bias_casbot  {model nfet_g5v0d10v5  w 1.25  l 8.5   fingers 1}
        share_pdiode {model pfet_g5v0d10v5  w 16.0  l 9.0   fingers 1}
        share_vref   {model pfet_g5v0d10v5  w 16.0  l 9.0   fingers 1}
        share_vcm    {model pfet_g5v0d10v5  w 16.0  l 9.0   fingers 1}
    }
    variable stages {refbuf_stage_vref refbuf_stage_vcm}
    variable tt_temperature 27
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable knob_names {vref_sink vcm_sink vref_comp vcm_comp}
    variable synopsis "didas size DATASHEET ?-tables FOLDER? ?-pelgrom FILE? ?-o SIZING? ?-report FILE?\
?-predictions FILE? ?-closure WORK ?-record RECORD?? ?-knobs RECORD? ?-j WORKERS?"

    # ngspice runs that simulate has started
    variable runs 0
}

# ---------------------------------------------------------------- rounding

proc ::didas::size::grid {value step} {
    expr {max($step, ceil($value / $step - 1e-9) * $step)}
}

# ---------------------------------------------------------------- bin edges
# The model bin edge within the rule edge_margin of a length, or an empty
# string.  A length exactly the margin away is clear of the edge.

proc ::didas::size::near_edge {length} {
    variable rules
    set margin [dict get $rules edge_margin]
    foreach edge $::didas::tables::edges {
        if {abs($length - $edge) < $margin - 1e-9} { return $edge }
    }
    return ""
}

# A length near an edge steps to the next grid point above it, until it is
# clear of every edge.
proc ::didas::size::off_edge {length} {
    variable rules
    set step [dict get $rules length_step]
    while {[near_edge $length] ne ""} {
        set length [expr {(floor($length / $step + 1e-9) + 1) * $step}]
    }
    return $length
}

# A chosen length on the grid, no longer than the longest sample of the
# tables and off the edges.
proc ::didas::size::drawn_length {length} {
    variable rules
    set step [dict get $rules length_step]
    set longest [expr {floor([lindex $::didas::tables::lengths end] / $step + 1e-9) * $step}]
    off_edge [expr {min($longest, [grid $length $step])}]
}

# Every 5 V FET of a sizing clear of the edges, or an error naming the
# first device that is not.
proc ::didas::size::check_edges {sizing} {
    variable rules
    set groups {}
    dict for {stage body} [dict get $sizing stages] {
        lappend groups $stage [dict get $body devices]
    }
    lappend groups core [dict get $sizing core bias]
    foreach {place devices} $groups {
        dict for {role device} $devices {
            if {[dict get $device model] ni $::didas::tables::devices} { continue }
            set length [dict get $device l]
            set edge [near_edge $length]
            if {$edge ne ""} {
                error "size: $role of $place has L $length um, within [dict get $rules edge_margin] um\
of the model bin edge at $edge um"
            }
        }
    }
}

# ---------------------------------------------------------------- lookups
# The operating point at a current density: gm/ID is searched so that ID/W
# of the table meets the density, since ID/W falls as gm/ID rises.  The
# length is checked first, so that its own error is not lost among the
# probes.

proc ::didas::size::at_density {tables device corner temperature length vds vsb density} {
    set table [::didas::tables::table $tables $device $corner $temperature]
    ::didas::tables::bracket_length [dict get $table length] $length
    set low 0.5
    set high 60.0
    set found {}
    foreach probe {1 2 3 4 6 8 10 12 15 18 21 24 27 30 33 36} {
        if {![catch {::didas::tables::lookup $tables $device $corner $temperature $length $vds $vsb $probe} point]} {
            if {$found eq ""} { set low $probe }
            set found $point
            set high $probe
        }
    }
    if {$found eq ""} {
        error "size: no gm/ID of $device at L $length um is inside the table"
    }
    set least [::didas::tables::lookup $tables $device $corner $temperature $length $vds $vsb $high]
    set most  [::didas::tables::lookup $tables $device $corner $temperature $length $vds $vsb $low]
    if {$density <= [dict get $least id_w]} { return $least }
    if {$density >= [dict get $most id_w]} {
        error "size: $device at L $length um cannot carry [format %.3g $density] A/um at gm/ID $low or above"
    }
    for {set i 0} {$i < 40} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        set point [::didas::tables::lookup $tables $device $corner $temperature $length $vds $vsb $middle]
        if {[dict get $point id_w] > $density} { set low $middle } else { set high $middle }
    }
    return $point
}

# The length at which a device of a given gm/ID and current has the area.
# The search runs bin by bin over the sampled span of each, and a length
# between two spans is the start of the upper one.
proc ::didas::size::length_for {tables device vds vsb current gm_id area} {
    variable tt_temperature
    set area_at [lambda {length} {
        upvar tables tables device device vds vds vsb vsb current current gm_id gm_id
        set point [::didas::tables::lookup $tables $device tt $::didas::size::tt_temperature $length $vds $vsb $gm_id]
        expr {$current / [dict get $point id_w] * $length}
    }]
    set spans [::didas::tables::spans $::didas::tables::lengths]
    foreach span $spans {
        lassign $span low high
        if {[apply $area_at $high] < $area} { continue }
        if {[apply $area_at $low] >= $area} { return $low }
        for {set i 0} {$i < 40} {incr i} {
            set middle [expr {0.5 * ($low + $high)}]
            if {[apply $area_at $middle] < $area} { set low $middle } else { set high $middle }
        }
        return $high
    }
    return [lindex $spans end 1]
}

proc ::didas::size::lambda {arguments body} {
    list $arguments $body
}

# ---------------------------------------------------------------- allocation
# Least total area under a variance budget: term i adds c_i / a_i of
# variance and costs w_i a_i of area, so a_i = sqrt(c_i / w_i) x
# sum_j sqrt(c_j w_j) / budget.

proc ::didas::size::allocate {terms budget} {
    if {$budget <= 0} {
        error "size: the offset budget leaves no variance for the matched devices"
    }
    set sum 0.0
    dict for {name term} $terms {
        lassign $term c w
        if {$c < 0 || $w <= 0} {
            error "size: the term $name has a negative variance or no area"
        }
        set sum [expr {$sum + sqrt($c * $w)}]
    }
    set areas {}
    dict for {name term} $terms {
        lassign $term c w
        dict set areas $name [expr {sqrt($c / $w) * $sum / $budget}]
    }
    return $areas
}

# ---------------------------------------------------------------- one stage
# Returns the devices, the offset terms in mV^2 referred to the output and
# the operating figures of the matched devices at tt.

proc ::didas::size::stage {context name level sink_units {extra {}}} {
    variable rules
    variable bias
    variable fixed
    variable tt_temperature
    dict with context {}
    set ratio    [dict get $rules mirror_ratio]
    set replica  [dict get $rules replica_units]
    set tail     [dict get $rules tail_units [string range $name [string last _ $name]+1 end]]
    set widest   [dict get $rules finger_most]
    set unit     $ibias
    set half     [expr {$tail * $unit / 2.0}]
    set k        [expr {double($sink_units) / $replica}]
    set an       [dict get $matching nfet_g5v0d10v5 coefficient]
    set ap       [dict get $matching pfet_g5v0d10v5 coefficient]

    # gm/ID at the first guess of each density
    set gm_id(pair)     20.0
    set gm_id(follower) 20.0
    set gm_id(load)     [dict get $rules mirror_gm_id]
    set gm_id(mirror)   [dict get $rules mirror_gm_id]
    set gm_id(sink)     [dict get $rules mirror_gm_id]
    set vds_sink $level
    set vsb_follower $level

    for {set pass 0} {$pass < 6} {incr pass} {
        set rn [expr {$gm_id(load)   / $gm_id(pair)}]
        set rm [expr {$gm_id(mirror) / $gm_id(pair)}]
        set rs [expr {$gm_id(sink)   / $gm_id(follower)}]
        set terms [dict create \
            pair     [list [expr {2 * $ap * $ap}] 2.0] \
            load     [list [expr {2 * $rn * $rn * $an * $an * (1 + 1.0 / $ratio)}] [expr {2.0 * (1 + $ratio)}]] \
            mirror   [list [expr {2 * $rm * $rm * $ap * $ap}] 2.0] \
            follower [list [expr {$an * $an * (1 + 1.0 / $k)}] [expr {1 + $k}]] \
            sink     [list [expr {$rs * $rs * $an * $an * (1 + 1.0 / $k)}] [expr {1 + $k}]]]
        set terms [dict merge $terms $extra]
        set areas [allocate $terms $budget]

        # geometry of each family from its area
        set shapes {}
        set length [dict get $rules pair_length]
        set width  [expr {[dict get $areas pair] / $length}]
        set fingers [expr {int(ceil($width / $widest))}]
        dict set shapes pair [list [grid [expr {$width / $fingers}] 0.5] $length $fingers]

        foreach family {load mirror} device {nfet_g5v0d10v5 pfet_g5v0d10v5} current [list $half [expr {$ratio * $half}]] {
            lassign [dict get $bias $family] device vds vsb
            set length [drawn_length [length_for $tables $device $vds $vsb $current [dict get $rules mirror_gm_id] \
                                          [dict get $areas $family]]]
            set width  [expr {[dict get $areas $family] / $length}]
            set fingers [expr {int(ceil($width / $widest))}]
            dict set shapes $family [list [grid [expr {$width / $fingers}] 0.5] $length $fingers]
        }

        set length [dict get $rules follower_length]
        set width  [expr {[dict get $areas follower] / $length}]
        set per_unit [expr {max(1, int(ceil($width / $widest / $replica)))}]
        dict set shapes follower [list [grid [expr {$width / ($per_unit * $replica)}] 0.5] $length $per_unit]

        set aspect [dict get $rules sink_aspect]
        set sl [drawn_length [expr {sqrt([dict get $areas sink] / $replica / $aspect)}]]
        dict set shapes sink [list [grid [expr {$aspect * $sl}] 0.5] $sl 1]

        # gm/ID of each family at its density
        foreach family {pair load mirror follower sink} {
            lassign [dict get $shapes $family] w l count
            lassign [dict get $bias $family] device vds vsb
            set vds [string map [list @level $level] $vds]
            set vsb [string map [list @level $level] $vsb]
            switch -- $family {
                pair     { set current $half;                 set total [expr {$w * $count}] }
                load     { set current $half;                 set total [expr {$w * $count}] }
                mirror   { set current [expr {$ratio * $half}]; set total [expr {$w * $count}] }
                follower { set current $unit;                  set total [expr {$w * $count}] }
                sink     { set current $unit;                  set total $w }
            }
            set point [at_density $tables $device tt $tt_temperature $l $vds $vsb [expr {$current / $total}]]
            set gm_id($family) [dict get $point gm_id]
            set operating($family) $point
        }
    }

    # variance of each term at the rounded geometry
    set variance {}
    lassign [dict get $shapes pair] w l count
    dict set variance pair [expr {2 * $ap * $ap / ($w * $l * $count)}]
    lassign [dict get $shapes load] w l count
    dict set variance load [expr {2 * $rn * $rn * $an * $an * (1 + 1.0 / $ratio) / ($w * $l * $count)}]
    lassign [dict get $shapes mirror] w l count
    dict set variance mirror [expr {2 * $rm * $rm * $ap * $ap / ($w * $l * $count)}]
    lassign [dict get $shapes follower] w l count
    set follower_area [expr {$w * $l * $count * $replica}]
    dict set variance follower [expr {$an * $an * (1 + 1.0 / $k) / $follower_area}]
    lassign [dict get $shapes sink] w l count
    set sink_area [expr {$w * $l * $replica}]
    dict set variance sink [expr {$rs * $rs * $an * $an * (1 + 1.0 / $k) / $sink_area}]

    # devices
    set n     nfet_g5v0d10v5
    set p     pfet_g5v0d10v5
    lassign [dict get $shapes pair] pw pl pc
    lassign [dict get $shapes load] lw ll lc
    lassign [dict get $shapes mirror] mw ml mc
    lassign [dict get $shapes follower] fw fl fu
    lassign [dict get $shapes sink] sw sl
    set cl [dict get $rules cascode_length]
    set devices {}
    foreach role {bias_in bias_p bias_pc} {
        dict set devices $role [list model $n w $sw l $sl fingers 1]
    }
    foreach role {bias_pdiode bias_pcdiode bias_nc bias_ncdiode bias_cas bias_castop bias_casbot} {
        dict set devices $role [dict get $fixed $role]
    }
    set tail_device [dict get $fixed bias_pdiode]
    dict set tail_device fingers $tail
    dict set devices tail $tail_device
    dict set devices pair_fb    [list model $p w $pw l $pl fingers $pc]
    dict set devices pair_in    [list model $p w $pw l $pl fingers $pc]
    dict set devices load_fb    [list model $n w $lw l $ll fingers $lc]
    dict set devices load_in    [list model $n w $lw l $ll fingers $lc]
    dict set devices sink_fb    [list model $n w $lw l $ll fingers [expr {$ratio * $lc}]]
    dict set devices sink_in    [list model $n w $lw l $ll fingers [expr {$ratio * $lc}]]
    # cascodes at the first cut's 1 uA a finger, so that their VGS leaves
    # the wide-swing mirrors the same VDS at any tail current
    set cascodes [expr {$ratio * $tail / 2}]
    dict set devices ncas_fb    [list model $n w 4.0 l $cl fingers $cascodes]
    dict set devices ncas_in    [list model $n w 4.0 l $cl fingers $cascodes]
    dict set devices mirror_ref [list model $p w $mw l $ml fingers $mc]
    dict set devices mirror_out [list model $p w $mw l $ml fingers $mc]
    dict set devices pcas_ref   [list model $p w 4.0 l $cl fingers $cascodes]
    dict set devices pcas_out   [list model $p w 4.0 l $cl fingers $cascodes]
    dict set devices n1         [list model $n w $fw l $fl fingers [expr {$fu * $replica}]]
    dict set devices n2         [list model $n w $fw l $fl fingers [expr {$fu * $sink_units}]]
    dict set devices n3         [list model $n w $sw l $sl fingers $replica]
    dict set devices n4         [list model $n w $sw l $sl fingers $sink_units]
    dict set devices cas1       [list model $n w $fw l $cl fingers [expr {$fu * $replica}]]
    set cascode [expr {$fw * $fu * $sink_units}]
    set cascode_fingers [expr {int(ceil($cascode / [dict get $rules cascode_most]))}]
    dict set devices cas2       [list model $n w [grid [expr {$cascode / $cascode_fingers}] 0.5] l $cl fingers $cascode_fingers]
    dict set devices comp       [list model cap_mim_m3_1 w [dict get $rules mim_side] l [dict get $rules mim_side] fingers 1]

    foreach name [dict keys $extra] {
        lassign [dict get $extra $name] c w
        dict set variance $name [expr {$c / [dict get $areas $name]}]
    }
    return [dict create devices $devices variance $variance k $k sink_units $sink_units \
                gm_id [array get gm_id] shapes $shapes areas $areas operating [array get operating]]
}

# ---------------------------------------------------------------- divider
# Total resistance from the share of N1's current, width from the area
# that the VCM split gives, and an even segment count whose matching load
# of 2 x segments / k segments is whole.

proc ::didas::size::divider {context area sink_units} {
    variable rules
    dict with context {}
    set replica [dict get $rules replica_units]
    set total   [expr {$reference / ([dict get $rules divider_share] * $replica * $ibias)}]
    set half    [expr {$total / 2.0}]
    set sheet   [dict get $resistor rs]

    set wanted [expr {sqrt($area * $sheet / $half)}]
    set model ""
    foreach {name width} $::didas::sizing::resistors {
        if {$width >= $wanted} { set model $name; break }
    }
    if {$model eq ""} {
        error "size: the divider needs a width of [format %.2f $wanted] um, wider than every res_xhigh_po"
    }
    set width [dict get $::didas::sizing::resistors $model]
    set length [expr {$half * $width / $sheet}]

    set segments ""
    for {set count [dict get $rules divider_least]} {$count <= [dict get $rules divider_most]} {incr count 2} {
        if {$length / $count > [dict get $rules divider_length]} { continue }
        if {(2 * $count * $replica) % (2 * $sink_units) == 0} { set segments $count; break }
    }
    if {$segments eq ""} {
        error "size: no even segment count from [dict get $rules divider_least] to [dict get $rules divider_most]\
gives an even matching load for k = $sink_units / $replica with segments of at most\
[dict get $rules divider_length] um"
    }
    set load [expr {2 * $segments * $replica / $sink_units}]
    return [dict create model $model w $width l [grid [expr {$length / $segments}] 0.01] \
                segments $segments dummies 1 load $load]
}

# ---------------------------------------------------------------- filter
# The fewest equal segments that make up the filter resistance with no
# segment longer than the rule, each as long as the resistor card gives.

proc ::didas::size::filter {context} {
    variable rules
    dict with context {}
    set model   [dict get $rules filter_model]
    set width   [dict get $::didas::sizing::resistors $model]
    set total   [dict get $rules filter_ohm]
    set longest [::didas::resistor::segment $resistor $width [dict get $rules segment_most]]
    if {$longest <= [::didas::resistor::heads $resistor $width]} {
        error "size: a filter segment of [dict get $rules segment_most] um (rule segment_most) has no body"
    }
    set count  [expr {int(ceil($total / $longest - 1e-9))}]
    set length [::didas::resistor::length $resistor $width [expr {$total / $count}]]
    return [dict create model $model w $width l [format %.2f [grid $length 0.01]] fingers $count]
}

# Resistance of the filter from the card and the pole that it makes with
# the gate capacitance of N3 and N4 at their operating point (tt).
proc ::didas::size::filter_pole {context part} {
    dict with context {}
    set devices [dict get $part devices]
    set filter  [dict get $devices filter]
    set resistance [expr {[dict get $filter fingers] \
                              * [::didas::resistor::segment $resistor [dict get $filter w] [dict get $filter l]]}]
    set width 0.0
    foreach role $::didas::stage::filter_gates {
        set width [expr {$width + [dict get $devices $role w] * [dict get $devices $role fingers]}]
    }
    array set point [dict get $part operating]
    set capacitance [expr {[dict get $point(sink) cgg_w] * $width}]
    set pole [expr {1.0 / (2 * acos(-1) * $resistance * $capacitance)}]
    set frequency [dict get $::didas::size::rules psrr_frequency]
    return [dict create resistance $resistance capacitance $capacitance pole $pole \
                attenuation [expr {-10 * log10(1 + pow($frequency / $pole, 2))}]]
}

# ---------------------------------------------------------------- capacitor at G
# The loop crosses at gm_ota / C_G.  Holding 60 degrees of phase margin
# against the sum of the non-dominant time constants (load and mirror of
# the feedback side, and V1) sets the least C_G; the MIM fingers make up
# what N1 and N2 do not give.

proc ::didas::size::capacitance {context devices operating} {
    variable rules
    dict with context {}
    set ratio [dict get $rules mirror_ratio]
    set half  [expr {[dict get $devices tail fingers] * $ibias / 2.0}]
    array set point $operating

    set width(pair)     [expr {[dict get $devices pair_fb w] * [dict get $devices pair_fb fingers]}]
    set width(load)     [expr {[dict get $devices load_fb w] * [dict get $devices load_fb fingers]}]
    set width(sink)     [expr {[dict get $devices sink_fb w] * [dict get $devices sink_fb fingers]}]
    set width(mirror)   [expr {[dict get $devices mirror_ref w] * [dict get $devices mirror_ref fingers]}]
    set width(n1)       [expr {[dict get $devices n1 w] * [dict get $devices n1 fingers]}]
    set width(n2)       [expr {[dict get $devices n2 w] * [dict get $devices n2 fingers]}]

    set gm_pair [expr {[dict get $point(pair) gm_id] * $half}]
    set gm_ota  [expr {$ratio * $gm_pair}]
    set load_node   [expr {[dict get $point(load) cgg_w] * ($width(load) + $width(sink)) \
                               + [dict get $point(pair) cgd_w] * $width(pair)}]
    set mirror_node [expr {2 * [dict get $point(mirror) cgg_w] * $width(mirror)}]
    set v1_node     [expr {[dict get $point(pair) cgs_w] * $width(pair) + [dict get $point(follower) cgs_w] * $width(n1)}]
    set gm_load   [expr {[dict get $point(load) gm_id] * $half}]
    set gm_mirror [expr {[dict get $point(mirror) gm_id] * $ratio * $half}]
    set gm_n1     [expr {[dict get $point(follower) gm_id] * [dict get $rules replica_units] * $ibias}]
    set tau [expr {$load_node / $gm_load + $mirror_node / $gm_mirror + $v1_node / $gm_n1}]

    set needed [expr {$gm_ota * $tau / [dict get $rules peaking_margin]}]
    set parasitic [expr {[dict get $point(follower) cgg_w] * $width(n2) \
                             + [dict get $point(follower) cgd_w] * $width(n1)}]
    set side [dict get $rules mim_side]
    set finger [expr {$side * $side * [dict get $rules mim_density]}]
    set fingers [expr {max(1, int(ceil(($needed - $parasitic) / $finger)))}]
    set total [expr {$parasitic + $fingers * $finger}]
    return [dict create gm_ota $gm_ota tau $tau needed $needed parasitic $parasitic fingers $fingers \
                total $total load_node $load_node mirror_node $mirror_node v1_node $v1_node \
                fug [expr {$gm_ota / (2 * acos(-1) * $total)}] \
                kick [expr {[dict get $point(follower) cgg_w] * $width(n2) / $total}]]
}

# ---------------------------------------------------------------- decoupling
# Each output's array is the least number of mim_side fingers whose
# capacitance at tt reaches the datasheet's decoupling.

proc ::didas::size::array_capacitance {array density edge} {
    expr {[dict get $array fingers] * $density * ([dict get $array w] + $edge) * ([dict get $array l] + $edge)}
}

proc ::didas::size::decoupling {context} {
    variable rules
    set needed  [dict get $context budget decoupling]
    set side    [dict get $rules mim_side]
    set density [dict get $rules mim_density]
    set edge    [dict get $rules mim_edge]
    set array [dict create model cap_mim_m3_1 w $side l $side fingers 1]
    set finger [array_capacitance $array $density $edge]
    set fingers [expr {max(1, int(ceil($needed / $finger)))}]
    while {$fingers > 1 && ($fingers - 1) * $finger >= $needed} { incr fingers -1 }
    while {$fingers * $finger < $needed} { incr fingers }
    dict set array fingers $fingers
    set arrays {}
    foreach output [::didas::core::decoupled_outputs] {
        dict set arrays $output $array
    }
    return $arrays
}

# An array short of the datasheet's decoupling at tt is refused.
proc ::didas::size::check_decoupling {context arrays} {
    variable rules
    set needed [dict get $context budget decoupling]
    dict for {output array} $arrays {
        set capacitance [array_capacitance $array [dict get $rules mim_density] [dict get $rules mim_edge]]
        if {$capacitance < $needed} {
            error "size: the decoupling array '$output' of [dict get $array fingers] fingers gives\
[format %.2f [expr {$capacitance * 1e12}]] pF at tt, below the [format %.2f [expr {$needed * 1e12}]] pF\
of condition 'decoupling'"
        }
    }
}

# ---------------------------------------------------------------- currents
# Every branch in IBIAS units: the stage's own bias (IBIAS mirror, VBP,
# VBPC, VBNC and VCAS), the tail, the two output branches of the OTA, N1
# and N2; and the core's input and shared branch.  Each is taken at the
# greatest IBIAS of the datasheet's range.

proc ::didas::size::currents {context sink_units} {
    variable rules
    dict with context {}
    set ibias $ibias_max
    set ratio [dict get $rules mirror_ratio]
    set lines {}
    foreach name {vref vcm} {
        set tail [dict get $rules tail_units $name]
        set upper [string toupper $name]
        set sink [dict get $sink_units $name]
        lappend lines [list "$upper follower N2" [expr {$sink * $ibias}]]
        lappend lines [list "$upper replica N1" [expr {[dict get $rules replica_units] * $ibias}]]
        lappend lines [list "$upper OTA, M = $ratio" [expr {($tail + $tail * $ratio) * $ibias}]]
        lappend lines [list "$upper stage bias" [expr {5 * $ibias}]]
    }
    lappend lines [list "core bias branch" [expr {2 * $ibias}]]
    set total 0.0
    foreach line $lines { set total [expr {$total + [lindex $line 1]}] }
    return [dict create lines $lines total $total]
}

# ---------------------------------------------------------------- PSRR
# Ripple currents into G over the OTA transconductance, which the loop
# leaves of them at the output below its crossing: VDD through each
# follower cascode onto the drain and Cgd into G, and the output
# conductance of the cascoded OTA output.

proc ::didas::size::psrr {context devices operating capacitor} {
    variable rules
    dict with context {}
    array set point $operating
    set omega [expr {2 * acos(-1) * [dict get $rules psrr_frequency]}]
    set gm_ota [dict get $capacitor gm_ota]
    set cascode [::didas::tables::lookup $tables nfet_g5v0d10v5 tt 27 [dict get $rules cascode_length] 1.2 1.0 \
                     [dict get $point(follower) gm_id]]
    set attenuation [expr {[dict get $cascode gds_w] / [dict get $cascode gm_w]}]
    set cgd 0.0
    foreach role {n1 n2} {
        set cgd [expr {$cgd + [dict get $point(follower) cgd_w] * [dict get $devices $role w] * [dict get $devices $role fingers]}]
    }
    set drains [expr {$omega * $cgd * $attenuation / $gm_ota}]
    set width [expr {[dict get $devices mirror_out w] * [dict get $devices mirror_out fingers]}]
    set output [expr {[dict get $point(mirror) gds_w] * $width * $attenuation / $gm_ota}]
    set lines [list [list "follower drains through the cascodes" $drains] \
                    [list "OTA output through its cascode" $output]]
    set total [expr {$drains + $output}]
    return [dict create lines $lines total $total db [expr {20 * log10($total)}]]
}

# ---------------------------------------------------------------- context
# The datasheet's limits in SI units (mV stays mV for the offsets), the
# tables, the matching coefficients and the resistor card.

proc ::didas::size::limit {sheet parameter bound} {
    set value [::didas::datasheet::bound $sheet $parameter $bound]
    set unit  [::didas::datasheet::unit $sheet $parameter]
    if {$unit in {mV dB}} { return $value }
    return [expr {$value * [::didas::datasheet::scale $sheet "parameter '$parameter'" $unit]}]
}

proc ::didas::size::context {sheet tables pelgrom} {
    set budget [::didas::budget::compute $sheet]
    set matching [dict get [::didas::pelgrom::read $pelgrom] devices]
    ::didas::tables::load $tables
    set ibias [::didas::datasheet::positive $sheet ibias]
    set range [::didas::datasheet::span $sheet ibias]
    return [dict create \
        sheet     $sheet \
        budget    $budget \
        tables    $tables \
        matching  $matching \
        resistor  [::didas::resistor::card nom] \
        ibias     $ibias \
        ibias_min [dict get $range minimum] \
        ibias_max [dict get $range maximum] \
        reference [dict get $budget reference] \
        offset    [expr {min([limit $sheet vref_offset maximum], -[limit $sheet vref_offset minimum])}] \
        error     [expr {min([limit $sheet vcm_error maximum], -[limit $sheet vcm_error minimum])}] \
        supply    [limit $sheet supply_current maximum] \
        psrr_vref [limit $sheet vref_psrr_200k maximum] \
        psrr_vcm  [limit $sheet vcm_psrr_200k maximum] \
        settle    [limit $sheet vref_settle maximum]]
}

# ---------------------------------------------------------------- systematic
# The OTA's finite gain leaves level / A between V1 and the input; the
# divider current is carried by the matching load and the sf and fs
# threshold shifts by repeated fingers, so both leave no term.

proc ::didas::size::systematic {context level devices operating} {
    variable rules
    dict with context {}
    array set point $operating
    set ratio [dict get $rules mirror_ratio]
    set half  [expr {[dict get $devices tail fingers] * $ibias / 2.0}]
    set gm_ota [expr {$ratio * [dict get $point(pair) gm_id] * $half}]
    set cl [dict get $rules cascode_length]
    set pcas [::didas::tables::lookup $tables pfet_g5v0d10v5 tt 27 $cl 0.7 0.0 10]
    set ncas [::didas::tables::lookup $tables nfet_g5v0d10v5 tt 27 $cl 0.7 0.0 10]
    set mirror_gds [expr {[dict get $point(mirror) gds_w] * [dict get $devices mirror_out w] * [dict get $devices mirror_out fingers]}]
    set sink_gds   [expr {[dict get $point(load) gds_w] * [dict get $devices sink_in w] * [dict get $devices sink_in fingers]}]
    set up   [expr {[dict get $pcas gm_gds] / $mirror_gds}]
    set down [expr {[dict get $ncas gm_gds] / $sink_gds}]
    set gain [expr {$gm_ota * $up * $down / ($up + $down)}]
    return [dict create gain $gain ota_mv [expr {1e3 * $level / $gain}] divider_mv 0.0 threshold_mv 0.0]
}

# ---------------------------------------------------------------- design
# knobs: vref_sink and vcm_sink in IBIAS units, vref_comp and vcm_comp as
# the least MIM fingers at G.

proc ::didas::size::design {context knobs} {
    variable rules
    variable fixed
    dict with context {}
    set factor [dict get $rules sigma_factor]
    set replica [dict get $rules replica_units]
    set units [dict create vref [dict get $knobs vref_sink] vcm [dict get $knobs vcm_sink]]
    set vcm_level [expr {$reference / 2.0}]

    # current budget first: it binds before any area
    set current [currents $context $units]
    set allowed [expr {[dict get $rules current_share] * $supply}]
    if {[dict get $current total] > $allowed * (1 + 1e-9)} {
        error "size: the binding constraint is supply_current: the branches need\
[format %.1f [expr {[dict get $current total] * 1e6}]] uA against [format %.1f [expr {$allowed * 1e6}]] uA,\
[format %.0f [expr {100 * [dict get $rules current_share]}]] % of the [format %.1f [expr {$supply * 1e6}]] uA limit"
    }
    set slew [expr {[dict get $budget vcm charge] / [dict get $budget window]}]
    if {[dict get $units vcm] * $ibias_min < $slew} {
        error "size: the VCM sink of [dict get $units vcm] units cannot remove the charge of a 1.0 V load\
([format %.1f [expr {$slew * 1e6}]] uA of slew current)"
    }

    # VREF split, its mean from a first pass
    # The rounded fingers can land past the split, so the budget shrinks
    # until the drawn devices hold the offset rule.
    set mean 0.0
    set shrink 1.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set allowed [expr {($offset - abs($mean)) / $factor}]
        if {$allowed <= 0} {
            error "size: the binding constraint is vref_offset: the systematic offset of\
[format %.3f $mean] mV leaves no room for mismatch"
        }
        set context_vref [dict replace $context budget [expr {$shrink * $allowed * $allowed}]]
        set vref [stage $context_vref refbuf_stage_vref $reference [dict get $units vref]]
        set vref_mean [systematic $context $reference [dict get $vref devices] [dict get $vref operating]]
        set mean [dict get $vref_mean ota_mv]
        set drawn [expr {sqrt([total [dict get $vref variance]])}]
        if {$pass > 0 && abs($mean) + $factor * $drawn <= $offset} { break }
        set shrink [expr {$shrink * min(1.0, 0.99 * pow(($offset - abs($mean)) / ($factor * $drawn), 2))}]
    }
    if {abs($mean) + $factor * $drawn > $offset} {
        error "size: the binding constraint is vref_offset: the drawn devices give\
[format %.3f [expr {abs($mean) + $factor * $drawn}]] mV"
    }

    # VCM split: its own stage and the divider, with half of the VREF
    # follower terms already spent
    set follower_half [expr {0.25 * ([dict get $vref variance follower] + [dict get $vref variance sink])}]
    set an_r [expr {[dict get $matching res_xhigh_po coefficient] / 100.0}]
    set c_divider [expr {pow(1e3 * $reference / 4.0, 2) * 2 * $an_r * $an_r}]
    set k [dict get $vref k]
    set extra [dict create divider [list $c_divider [expr {2.0 + 2.0 / $k}]]]
    set mean_vcm 0.0
    set shrink 1.0
    for {set pass 0} {$pass < 8} {incr pass} {
        set allowed [expr {pow(($error - abs($mean_vcm)) / $factor, 2) - $follower_half}]
        if {$allowed <= 0} {
            error "size: the binding constraint is vcm_error: half of the VREF follower terms\
([format %.3f [expr {sqrt($follower_half)}]] mV) leave no room for the VCM stage"
        }
        set context_vcm [dict replace $context budget [expr {$shrink * $allowed}]]
        set vcm [stage $context_vcm refbuf_stage_vcm $vcm_level [dict get $units vcm] $extra]
        set vcm_mean [systematic $context $vcm_level [dict get $vcm devices] [dict get $vcm operating]]
        set mean_vcm [dict get $vcm_mean ota_mv]
        set drawn [expr {sqrt([total [dict get $vcm variance]] + $follower_half)}]
        if {$pass > 0 && abs($mean_vcm) + $factor * $drawn <= $error} { break }
        set shrink [expr {$shrink * min(1.0, 0.99 * (pow(($error - abs($mean_vcm)) / $factor, 2) - $follower_half) \
                                             / ($drawn * $drawn - $follower_half))}]
    }
    if {abs($mean_vcm) + $factor * $drawn > $error} {
        error "size: the binding constraint is vcm_error: the drawn devices give\
[format %.3f [expr {abs($mean_vcm) + $factor * $drawn}]] mV"
    }
    set divider [divider $context [dict get $vcm areas divider] [dict get $units vref]]

    # capacitor at G and PSRR of each stage
    set result {}
    foreach name {vref vcm} stage_name {refbuf_stage_vref refbuf_stage_vcm} {
        set part [set $name]
        set devices [dict get $part devices]
        set capacitor [capacitance $context $devices [dict get $part operating]]
        set fingers [expr {max([dict get $capacitor fingers], [dict get $knobs ${name}_comp])}]
        dict set devices comp fingers $fingers
        set side [dict get $rules mim_side]
        set added [expr {$fingers * $side * $side * [dict get $rules mim_density]}]
        dict set capacitor fingers $fingers
        dict set capacitor total [expr {[dict get $capacitor parasitic] + $added}]
        dict set capacitor fug [expr {[dict get $capacitor gm_ota] / (2 * acos(-1) * [dict get $capacitor total])}]
        dict set capacitor kick [expr {([dict get $capacitor total] - $added - 0.0) / [dict get $capacitor total]}]
        set ripple [psrr $context $devices [dict get $part operating] $capacitor]
        set limit [set psrr_$name]
        if {[dict get $ripple db] > $limit - [dict get $rules psrr_margin_db]} {
            error "size: the binding constraint is ${name}_psrr_200k: the path budget gives\
[format %.1f [dict get $ripple db]] dB against [format %.1f [expr {$limit - [dict get $rules psrr_margin_db]}]] dB with the margin"
        }
        dict set part devices $devices
        dict set part capacitor $capacitor
        dict set part psrr $ripple
        dict set part mean [set ${name}_mean]
        dict set result $name $part
    }

    # gate line filter of N3 and N4
    foreach name [dict get $rules filtered] {
        dict set result $name devices filter [filter $context]
    }

    # core: divider, bypass and the shared bias
    set unit [dict get $result vref devices n3]
    dict set unit fingers 1
    set bias [dict create share_in $unit share_n $unit]
    foreach role {share_pdiode share_vref share_vcm} {
        dict set bias $role [dict get $fixed $role]
    }
    set bypass [list model cap_mim_m3_1 w [dict get $rules mim_side] l [dict get $rules mim_side] \
                    fingers [dict get $rules bypass_fingers]]

    set sizing [dict create kit sky130 origin "didas size" stages [dict create \
        refbuf_stage_vref [dict create input $reference devices [dict get $result vref devices]] \
        refbuf_stage_vcm  [dict create input $vcm_level devices [dict get $result vcm devices]]] \
        core [dict create divider $divider bypass $bypass bias $bias] \
        decoupling [decoupling $context]]
    ::didas::sizing::check $sizing "the sizing of didas size"
    check_decoupling $context [dict get $sizing decoupling]
    check_edges $sizing

    set sigma_vref [expr {sqrt([total [dict get $result vref variance]])}]
    set sigma_vcm  [expr {sqrt([total [dict get $result vcm variance]] + $follower_half)}]
    return [dict create sizing $sizing parts $result current $current knobs $knobs \
                follower_half $follower_half \
                sigma [dict create vref $sigma_vref vcm $sigma_vcm]]
}

proc ::didas::size::total {values} {
    set sum 0.0
    dict for {name value} $values { set sum [expr {$sum + $value}] }
    return $sum
}

# ---------------------------------------------------------------- writing

proc ::didas::size::device_text {role device} {
    format "            %-12s {model %-15s w %-5s l %-5s fingers %s}" $role [dict get $device model] \
        [dict get $device w] [dict get $device l] [dict get $device fingers]
}

proc ::didas::size::sizing_text {sizing source} {
    set lines [list \
        "# =============================================================================" \
        "# dual_refbuf.tcl  Sizing of both replica buffer stages and the core" \
        "# =============================================================================" \
        "# Generated by didas size (didas/size.tcl) from $source, with the device" \
        "# tables and matching coefficients that didas tables and didas pelgrom build." \
        "# Widths and lengths are in um and are those of one finger; fingers counts" \
        "# repeated nf=1 instances." \
        "" \
        "kit    [dict get $sizing kit]" \
        "origin {[dict get $sizing origin]}" \
        "" \
        "stages \{"]
    dict for {stage body} [dict get $sizing stages] {
        lappend lines "    $stage \{" "        input [dict get $body input]" "        devices \{"
        foreach role [::didas::stage::roles_of [dict get $body devices]] {
            lappend lines [device_text $role [dict get $body devices $role]]
        }
        lappend lines "        \}" "    \}"
    }
    lappend lines "\}" "core \{"
    set divider [dict get $sizing core divider]
    lappend lines "    divider \{"
    foreach key {model w l segments dummies load} {
        lappend lines [format "        %-9s %s" $key [dict get $divider $key]]
    }
    lappend lines "    \}"
    set bypass [dict get $sizing core bypass]
    lappend lines "    bypass {model [dict get $bypass model] w [dict get $bypass w] l [dict get $bypass l] fingers [dict get $bypass fingers]}"
    lappend lines "    bias \{"
    foreach role [::didas::core::bias_roles] {
        lappend lines [string range [device_text $role [dict get $sizing core bias $role]] 4 end]
    }
    lappend lines "    \}" "\}" "decoupling \{"
    dict for {output array} [dict get $sizing decoupling] {
        lappend lines [format "    %-8s {model %s w %s l %s fingers %s}" $output [dict get $array model] \
                           [dict get $array w] [dict get $array l] [dict get $array fingers]]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- predictions
# gm of the matched roles at the design density, at each sign-off corner's
# process and temperature, the loop crossing, the supply current at the
# typical IBIAS and the offset sigma of each output.

proc ::didas::size::predict {context design limits corners} {
    variable rules
    dict with context {}
    set ratio   [dict get $rules mirror_ratio]
    set replica [dict get $rules replica_units]
    set result [dict create corners $corners]
    foreach name {vref vcm} stage {refbuf_stage_vref refbuf_stage_vcm} level [list $reference [expr {$reference / 2.0}]] {
        set part [dict get $design parts $name]
        set devices [dict get $part devices]
        set tail [dict get $devices tail fingers]
        set half [expr {$tail * $ibias / 2.0}]
        set sink [dict get $design knobs ${name}_sink]
        set roles [dict create \
            tail       [list pfet_g5v0d10v5 [expr {$tail * $ibias}] 0.7 0.0] \
            pair_in    [list pfet_g5v0d10v5 $half 0.7 0.0] \
            load_in    [list nfet_g5v0d10v5 $half 1.2 0.0] \
            sink_in    [list nfet_g5v0d10v5 [expr {$ratio * $half}] 1.2 0.0] \
            mirror_out [list pfet_g5v0d10v5 [expr {$ratio * $half}] 0.7 0.0] \
            n1         [list nfet_g5v0d10v5 [expr {$replica * $ibias}] 1.2 $level] \
            n2         [list nfet_g5v0d10v5 [expr {$sink * $ibias}] 1.2 $level] \
            n3         [list nfet_g5v0d10v5 [expr {$replica * $ibias}] $level 0.0] \
            n4         [list nfet_g5v0d10v5 [expr {$sink * $ibias}] $level 0.0]]
        foreach corner $corners {
            set fields [::didas::measure::corner $limits $corner]
            set process [dict get $fields process]
            set temperature [dict get $fields temp]
            dict for {role entry} $roles {
                lassign $entry device current vds vsb
                set device_size [dict get $devices $role]
                set width [expr {[dict get $device_size w] * [dict get $device_size fingers]}]
                set point [at_density $tables $device $process $temperature [dict get $device_size l] \
                               $vds $vsb [expr {$current / $width}]]
                dict set result devices $stage $role $corner \
                    [dict create gm [expr {[dict get $point gm_id] * $current}] id $current]
                if {$role eq "pair_in"} {
                    set gm_ota [expr {$ratio * [dict get $point gm_id] * $current}]
                    set total [dict get $part capacitor total]
                    dict set result loops $name $corner [dict create fug [expr {$gm_ota / (2 * acos(-1) * $total)}]]
                }
            }
        }
        dict set result offset $name [dict create sigma_mv [dict get $design sigma $name]]
    }
    # the proof's dc bench runs at the typical IBIAS, and the budget at the greatest
    foreach corner $corners {
        dict set result supply $corner [expr {[dict get $design current total] * $ibias / $ibias_max}]
    }
    return $result
}

proc ::didas::size::predictions_text {predictions source} {
    set lines [list \
        "# =============================================================================" \
        "# predictions.tcl  Figures of the sizing that didas prove checks" \
        "# =============================================================================" \
        "# Generated by didas size from $source." "" \
        "corners {[dict get $predictions corners]}" "devices \{"]
    dict for {stage roles} [dict get $predictions devices] {
        lappend lines "    $stage \{"
        dict for {role corners} $roles {
            set entries {}
            dict for {corner figures} $corners {
                lappend entries "$corner {gm [format %.5g [dict get $figures gm]] id [format %.5g [dict get $figures id]]}"
            }
            lappend lines [format "        %-10s {%s}" $role [join $entries " "]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}" "loops \{"
    dict for {name corners} [dict get $predictions loops] {
        set entries {}
        dict for {corner figures} $corners {
            lappend entries "$corner {fug [format %.5g [dict get $figures fug]]}"
        }
        lappend lines "    $name {[join $entries " "]}"
    }
    lappend lines "\}"
    set entries {}
    dict for {corner value} [dict get $predictions supply] {
        lappend entries "$corner [format %.5g $value]"
    }
    lappend lines "supply {[join $entries " "]}" "offset \{"
    dict for {name figures} [dict get $predictions offset] {
        lappend lines "    $name {sigma_mv [format %.4f [dict get $figures sigma_mv]]}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# ---------------------------------------------------------------- report

proc ::didas::size::report {context design source closure} {
    variable rules
    variable mim_corners
    dict with context {}
    set lines [list "Sizing from $source" ""]
    set labels {
        pair     "input pair"
        load     "NMOS load mirror"
        mirror   "PMOS output mirror"
        follower "followers N1 and N2"
        sink     "sinks N3 and N4"
        divider  "divider halves"
    }
    set factor [dict get $rules sigma_factor]
    foreach name {vref vcm} limit [list $offset $error] {
        set part [dict get $design parts $name]
        lappend lines "Offset split of [string toupper $name], referred to the output (sigma in mV at tt)"
        dict for {term variance} [dict get $part variance] {
            lappend lines [format "  %-36s %8.3f" [dict get $labels $term] [expr {sqrt($variance)}]]
        }
        if {$name eq "vcm"} {
            lappend lines [format "  %-36s %8.3f" "half of the VREF follower terms" [expr {sqrt([dict get $design follower_half])}]]
        }
        set mean [dict get $part mean]
        set sigma [dict get $design sigma $name]
        lappend lines [format "  %-36s %8.3f" "sigma" $sigma]
        lappend lines [format "  %-36s %8.3f  (OTA gain %.0f)" "mean, OTA finite gain" [dict get $mean ota_mv] [dict get $mean gain]]
        lappend lines [format "  %-36s %8.3f" "mean, divider current" [dict get $mean divider_mv]]
        lappend lines [format "  %-36s %8.3f" "mean, sf and fs threshold scaling" [dict get $mean threshold_mv]]
        lappend lines [format "  %-36s %8.3f  against %.2f" "|mean| + $factor sigma" \
                           [expr {abs([dict get $mean ota_mv]) + $factor * $sigma}] $limit]
        lappend lines ""
    }

    lappend lines "Settling and loop of each stage (tt)"
    foreach name {vref vcm} {
        set capacitor [dict get $design parts $name capacitor]
        lappend lines [format "  %-5s OTA gm %.1f uS, C_G %.1f pF (%d MIM fingers), loop f_ug %.0f kHz, kick Cgs2/C_G %.2f, non-dominant time constants %.0f ns" \
                           [string toupper $name] [expr {[dict get $capacitor gm_ota] * 1e6}] \
                           [expr {[dict get $capacitor total] * 1e12}] [dict get $capacitor fingers] \
                           [expr {[dict get $capacitor fug] / 1e3}] [dict get $capacitor kick] \
                           [expr {[dict get $capacitor tau] * 1e9}]]
    }
    lappend lines ""

    lappend lines "PSRR budget at [format %.0f [expr {[dict get $rules psrr_frequency] / 1e3}]] kHz (dB)"
    foreach name {vref vcm} {
        set ripple [dict get $design parts $name psrr]
        foreach line [dict get $ripple lines] {
            lassign $line label value
            lappend lines [format "  %-5s %-40s %8.1f" [string toupper $name] $label [expr {20 * log10($value)}]]
        }
        lappend lines [format "  %-5s %-40s %8.1f  against %.1f with %.0f dB of margin" [string toupper $name] "sum" \
                           [dict get $ripple db] [set psrr_$name] [dict get $rules psrr_margin_db]]
    }
    lappend lines ""

    lappend lines "Gate line filter of N3 and N4 (resistance from the card at nom, gate capacitance from cgg at tt)"
    foreach name {vref vcm} {
        set part [dict get $design parts $name]
        if {![::didas::stage::filtered [dict get $part devices]]} {
            lappend lines [format "  %-5s none, the gates of N3 and N4 are on IBIAS" [string toupper $name]]
            continue
        }
        set filter [dict get $part devices filter]
        set figures [filter_pole $context $part]
        lappend lines [format "  %-5s %d segments of %s, %.2f um long: %.3f Mohm" [string toupper $name] \
                           [dict get $filter fingers] [dict get $filter model] [dict get $filter l] \
                           [expr {[dict get $figures resistance] / 1e6}]]
        lappend lines [format "  %-5s N3 and N4 gates %.2f pF, pole %.1f kHz, %.1f dB at %.0f kHz" [string toupper $name] \
                           [expr {[dict get $figures capacitance] * 1e12}] [expr {[dict get $figures pole] / 1e3}] \
                           [dict get $figures attenuation] [expr {[dict get $rules psrr_frequency] / 1e3}]]
    }
    lappend lines ""

    lappend lines [format "Current budget (uA, mirrored from IBIAS at every corner, at the greatest IBIAS of %.2f uA)" \
                       [expr {[dict get $context ibias_max] * 1e6}]]
    foreach line [dict get $design current lines] {
        lassign $line label value
        lappend lines [format "  %-36s %8.1f" $label [expr {$value * 1e6}]]
    }
    lappend lines [format "  %-36s %8.1f  against %.1f" total [expr {[dict get $design current total] * 1e6}] [expr {$supply * 1e6}]]
    lappend lines ""

    lappend lines [format "Decoupling arrays of cap_mim_m3_1 against the %.1f pF of condition 'decoupling' (pF)" \
                       [expr {[dict get $budget decoupling] * 1e12}]]
    set corners [dict create tt [dict create density [dict get $rules mim_density] edge [dict get $rules mim_edge]]]
    set corners [dict merge $corners $mim_corners]
    lappend lines [format "  %-9s %-24s %9s %9s %9s" array fingers {*}[dict keys $corners]]
    dict for {output array} [dict get $design sizing decoupling] {
        set values {}
        dict for {corner model} $corners {
            lappend values [expr {1e12 * [array_capacitance $array [dict get $model density] [dict get $model edge]]}]
        }
        lappend lines [format "  %-9s %-24s %9.2f %9.2f %9.2f" [string toupper $output] \
                           "[dict get $array fingers] x [dict get $array w] x [dict get $array l] um" {*}$values]
    }
    lappend lines ""

    set area 0.0
    foreach stage {refbuf_stage_vref refbuf_stage_vcm} {
        dict for {role device} [dict get $design sizing stages $stage devices] {
            set area [expr {$area + [dict get $device w] * [dict get $device l] * [dict get $device fingers]}]
        }
    }
    lappend lines [format "Drawn device area of both stages, gates, MIM and filter: %.0f um2" $area]
    if {$closure ne ""} {
        lappend lines "" {*}$closure
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------- closure
# The top cell's benches at the sign-off corners: the ota bench for the
# peaking of each loop, the settle bench for the residual and the level of
# VREF_OUT, and the psrr bench with the bias current from a PMOS mirror on
# VDD.  The decoupling arrays and the DAC load are MIM, so both move with
# the corner's capacitance.  Each run writes its netlists and decks under
# work.

proc ::didas::size::simulate {sizing work bench corners workers {values {}}} {
    variable root
    variable runs
    set netlists [file join $work xschem]
    file delete -force $netlists
    file mkdir $netlists
    ::didas::schematic::write_all $sizing "didas size" $netlists
    set limits [file join $root signoff dual_refbuf.limits.toml]
    set jobs [::didas::bench::jobs [file join $root benches $bench.sp] $netlists $limits $corners \
                  [file join $work $bench] 0 $values]
    incr runs [llength $jobs]
    set outputs [::didas::pool::run $jobs $workers]
    set result {}
    foreach job $jobs output $outputs {
        set corner [dict get $job corner]
        switch -- $bench {
            settle {
                set table [::didas::settle::read_table [file join [dict get $job folder] settle.dat] \
                               $::didas::settle::columns]
                dict set result $corner [::didas::settle::figures $table]
            }
            ota {
                dict set result $corner [::didas::measure::parse $output {vref_peak_db vcm_peak_db}]
            }
            psrr {
                dict set result $corner [::didas::measure::parse $output \
                                             {vref_200k_db vcm_200k_db vref_200k_ideal_db vcm_200k_ideal_db}]
            }
            dc {
                dict set result $corner [::didas::measure::parse $output {vref_offset_mv vcm_error_mv idd_ua}]
            }
        }
    }
    return $result
}

# One bench at each IBIAS of a list, its figures keyed by corner and
# current, as "ss_hot at 0.90 uA".
proc ::didas::size::at_currents {sizing work bench corners workers currents} {
    set result {}
    foreach current $currents {
        set figures [simulate $sizing $work $bench $corners $workers [dict create ibias $current]]
        dict for {corner values} $figures {
            dict set result [format "%s at %.2f uA" $corner [expr {$current * 1e6}]] $values
        }
    }
    return $result
}

# The worst corner of one figure and its value.
proc ::didas::size::worst {figures names} {
    set pick {}
    dict for {corner values} $figures {
        foreach name $names {
            set value [dict get $values $name]
            if {$pick eq "" || $value > [dict get $pick value]} {
                set pick [dict create corner $corner name $name value $value]
            }
        }
    }
    return $pick
}

# The next step of the sink search from the worst residuals tried so far,
# a dict of units to mV: {close UNITS} at the least passing count whose
# count one below fails or is the least allowed, else {next UNITS}, up by
# 15 % from the most tried while nothing passes, down by 25 % while nothing fails below the
# least passing count, and halfway between them after.  A failing count
# above the least passing one does not stop the search.

proc ::didas::size::search {tried target least_allowed} {
    dict for {units residual} $tried {
        if {![string is entier -strict $units] || ![::didas::sizing::is_number $residual]} {
            error "size: the sink search holds '$residual' mV at '$units' units, not a whole count and a number"
        }
    }
    set passing [lsort -integer [dict keys [dict filter $tried script {units residual} {expr {$residual <= $target}}]]]
    set least [lindex $passing 0]
    set below [lsort -integer [dict keys [dict filter $tried script {units residual} {
        expr {$residual > $target && ($least eq "" || $units < $least)}
    }]]]
    if {$least ne "" && (([llength $below] && $least == [lindex $below end] + 1) || $least <= $least_allowed)} {
        return [list close $least]
    }
    if {$least eq ""} {
        set most [lindex [lsort -integer [dict keys $tried]] end]
        return [list next [expr {$most + max(1, int(ceil($most * 0.15)))}]]
    }
    if {[llength $below] == 0} {
        return [list next [expr {max($least_allowed, $least - max(1, int($least * 0.25)))}]]
    }
    return [list next [expr {($least + [lindex $below end]) / 2}]]
}

# Closes the VREF sink current on the worst-corner residual: the least
# whole number of IBIAS units whose largest residual and level stay under
# the target at every corner, while one unit fewer does not, searched both
# ways from the starting point.  Peaking above its row adds MIM fingers at
# G before the residual is judged.  The residual is not monotonic in the
# sink current, and its worst corner moves with it (sf_hot and fs_hot ring
# at many units, ss_hot recovers too slowly at few), so every design is
# judged at every corner.  Every branch scales with IBIAS, so the settling
# closes at the least IBIAS of the datasheet, the peaking and the PSRR are
# judged at both ends of its range, and the supply current at the greatest.
proc ::didas::size::closure_run {context knobs work corners workers target limits} {
    variable rules
    variable runs
    set ibias_min [dict get $context ibias_min]
    set ibias_max [dict get $context ibias_max]
    set first_run $runs
    set log {}
    set peak_limit 1.25
    set tried {}
    set designs 0
    set most_designs 12
    set growths 0
    set most_growths 4
    while {1} {
        set design [design $context $knobs]
        set sizing [dict get $design sizing]

        set peaks [at_currents $sizing $work ota $corners $workers [list $ibias_min $ibias_max]]
        set grown 0
        foreach name {vref vcm} {
            set worst_peak [worst $peaks ${name}_peak_db]
            if {[dict get $worst_peak value] > $peak_limit} {
                set fingers [dict get $sizing stages refbuf_stage_$name devices comp fingers]
                set larger [expr {$fingers + max(1, $fingers / 4)}]
                if {$larger > [dict get $rules comp_most]} {
                    error "size: the binding constraint is ${name}_peak: C_G would grow to $larger MIM fingers,\
past the rule comp_most of [dict get $rules comp_most]"
                }
                dict set knobs ${name}_comp $larger
                lappend log [format "  %-5s peaks %.2f dB at %s, C_G grows to %d MIM fingers" \
                                 [string toupper $name] [dict get $worst_peak value] [dict get $worst_peak corner] \
                                 [dict get $knobs ${name}_comp]]
                puts stderr [lindex $log end]
                set grown 1
            }
        }
        if {$grown} {
            if {[incr growths] > $most_growths} {
                error "size: the binding constraint is vref_peak: the loops still peak after $most_growths\
growths of the capacitor at G"
            }
            continue
        }
        if {[incr designs] > $most_designs} {
            error "size: the closure did not settle within $most_designs designs"
        }

        set settle [at_currents $sizing $work settle $corners $workers [list $ibias_min]]
        set pick [worst $settle {vref_residual_mv vref_level_mv}]
        set residual [dict get $pick value]
        set sink [dict get $knobs vref_sink]
        dict set tried $sink [list $residual $design $knobs $settle $pick]
        lappend log [format "  VREF sink %2d units, C_G %d and %d MIM fingers: worst %s %.4f mV at %s against %.4f mV" \
                         $sink [dict get $sizing stages refbuf_stage_vref devices comp fingers] \
                         [dict get $sizing stages refbuf_stage_vcm devices comp fingers] \
                         [dict get $pick name] $residual [dict get $pick corner] [expr {1e3 * $target}]]
        puts stderr [lindex $log end]

        lassign [search [dict map {units entry} $tried {lindex $entry 0}] [expr {1e3 * $target}] \
                     [dict get $rules vref_sink_least]] step next
        if {$step eq "close"} {
            set best $next
            lassign [dict get $tried $best] residual design knobs full pick
            break
        }
        set total [dict get [currents $context [dict create vref $next vcm [dict get $knobs vcm_sink]]] total]
        if {$total > [dict get $rules current_share] * [dict get $context supply] * (1 + 1e-9)} {
            error "size: the binding constraint is vref_settle: [format %.4f $residual] mV at $sink units,\
and more sink current passes the supply_current budget"
        }
        dict set knobs vref_sink $next
    }

    set psrr [at_currents [dict get $design sizing] $work psrr $corners $workers [list $ibias_min $ibias_max]]
    foreach name {vref vcm} {
        set worst_psrr [worst $psrr ${name}_200k_db]
        set limit [dict get $context psrr_$name]
        lappend log [format "  %-5s PSRR at 200 kHz with the bias current from a PMOS mirror, worst %.2f dB at %s against %.1f dB with %.0f dB of margin" \
                         [string toupper $name] [dict get $worst_psrr value] [dict get $worst_psrr corner] \
                         $limit [dict get $rules psrr_margin_db]]
        if {[dict get $worst_psrr value] > $limit - [dict get $rules psrr_margin_db]} {
            error "size: the binding constraint is ${name}_psrr_200k: the schematic gives\
[format %.2f [dict get $worst_psrr value]] dB at [dict get $worst_psrr corner]"
        }
    }
    foreach name {vref vcm} {
        set worst_ideal [worst $psrr ${name}_200k_ideal_db]
        lappend log [format "  %-5s PSRR at 200 kHz with an ideal bias current, worst %.2f dB at %s (stretch)" \
                         [string toupper $name] [dict get $worst_ideal value] [dict get $worst_ideal corner]]
    }
    set dc [at_currents [dict get $design sizing] $work dc $corners $workers [list $ibias_max]]
    set worst_current [worst $dc idd_ua]
    set supply_ua [expr {1e6 * [dict get $context supply]}]
    lappend log [format "  supply current, worst %.2f uA at %s against %.1f uA" \
                     [dict get $worst_current value] [dict get $worst_current corner] $supply_ua]
    if {[dict get $worst_current value] > $supply_ua} {
        error "size: the binding constraint is supply_current: the schematic draws\
[format %.2f [dict get $worst_current value]] uA at [dict get $worst_current corner] against [format %.1f $supply_ua] uA"
    }
    lappend log [format "  closed at %d units: worst %s %.4f mV at %s (every corner)" \
                     $best [dict get $pick name] [dict get $pick value] [dict get $pick corner]]
    return [dict create design $design log $log worst $pick settle $full psrr $psrr dc $dc \
                runs [expr {$runs - $first_run}]]
}

# ---------------------------------------------------------------- knob ranges
# The most whole IBIAS units of one sink that the current budget leaves
# beside the other sink, by the test that design makes.

proc ::didas::size::most_units {context name units} {
    variable rules
    set allowed [expr {[dict get $rules current_share] * [dict get $context supply] * (1 + 1e-9)}]
    dict set units $name 0
    set base [dict get [currents $context $units] total]
    set most [expr {int(floor(($allowed - $base) / [dict get $context ibias_max])) + 1}]
    dict set units $name $most
    while {$most >= 0 && [dict get [currents $context $units] total] > $allowed} {
        incr most -1
        dict set units $name $most
    }
    return $most
}

# The least VCM sink units whose current removes the charge of a 1.0 V
# load within the window, by the test that design makes.
proc ::didas::size::least_vcm_units {context} {
    set slew [expr {[dict get $context budget vcm charge] / [dict get $context budget window]}]
    set ibias [dict get $context ibias_min]
    set least [expr {max(1, int(ceil($slew / $ibias)) - 1)}]
    while {$least * $ibias < $slew} { incr least }
    return $least
}

# Each knob inside its range, named with the record that gives it: the
# VREF sink from the rule vref_sink_least to what the current budget leaves
# beside the VCM sink, the VCM sink from its slew current to what the
# budget leaves beside the least VREF sink, and the MIM fingers at G from 0
# (C_G from the capacitance model alone) to the rule comp_most.

proc ::didas::size::check_knobs {context knobs where} {
    variable rules
    set vref_least [dict get $rules vref_sink_least]
    set vref_most  [most_units $context vref [dict create vcm [dict get $knobs vcm_sink]]]
    set vcm_least  [least_vcm_units $context]
    set vcm_most   [most_units $context vcm [dict create vref $vref_least]]
    set comp_most  [dict get $rules comp_most]
    set ranges [dict create \
        vcm_sink  [list $vcm_least "the $vcm_least units that remove the charge of a 1.0 V load within the window" \
                       $vcm_most "the $vcm_most units that the supply_current budget leaves beside\
$vref_least VREF sink units (rule vref_sink_least)"] \
        vref_sink [list $vref_least "the least of $vref_least units (rule vref_sink_least)" $vref_most \
                       "the $vref_most units that the supply_current budget leaves beside\
[dict get $knobs vcm_sink] VCM sink units"] \
        vref_comp [list 0 "0 MIM fingers" $comp_most "the most of $comp_most MIM fingers (rule comp_most)"] \
        vcm_comp  [list 0 "0 MIM fingers" $comp_most "the most of $comp_most MIM fingers (rule comp_most)"]]
    dict for {key range} $ranges {
        lassign $range least least_text most most_text
        set value [dict get $knobs $key]
        if {$value < $least} {
            error "size: $where gives $key $value, below $least_text"
        }
        if {$value > $most} {
            error "size: $where gives $key $value, above $most_text"
        }
    }
}

# ---------------------------------------------------------------- options
# Every option and every pair of options is checked before any work, so
# that a refused command writes nothing.

proc ::didas::size::options {source arguments} {
    set options [dict create -tables build/didas/tables -pelgrom build/didas/pelgrom/coefficients.tcl \
                     -o "" -report "" -predictions "" -closure "" -knobs "" -record "" \
                     -j [::didas::pool::cores]]
    set given {}
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "didas size: unknown option '$key'"
        }
        if {[dict exists $given $key]} {
            error "didas size: $key is given twice, as '[dict get $given $key]' and '$value'"
        }
        if {$value eq ""} {
            error "didas size: $key is empty"
        }
        dict set given $key $value
        dict set options $key $value
    }

    set workers [dict get $options -j]
    if {![regexp {^[1-9][0-9]*$} $workers]} {
        error "didas size: -j is '$workers', not a whole number of 1 or more"
    }
    set closure [dict get $options -closure]
    set knobs   [dict get $options -knobs]
    set record  [dict get $options -record]
    if {$closure ne "" && $knobs ne ""} {
        error "didas size: -closure '$closure' and -knobs '$knobs' exclude each other"
    }
    if {$record ne "" && $closure eq ""} {
        error "didas size: -record '$record' needs -closure"
    }

    # the closure's work folder
    if {$closure ne ""} {
        set folder [file normalize $closure]
        if {[file exists $folder] && ![file isdirectory $folder]} {
            error "didas size: -closure '$closure' is a file, not a folder"
        }
        set ancestor $folder
        while {![file exists $ancestor] && [file dirname $ancestor] ne $ancestor} {
            set ancestor [file dirname $ancestor]
        }
        if {![file isdirectory $ancestor] || ![file writable $ancestor]} {
            error "didas size: -closure '$closure' cannot be made, because '$ancestor' is not a writable folder"
        }

        # The closure empties its run folders, so it takes only a folder of
        # its own: a new one, or one that holds nothing but those folders.
        if {[file isdirectory $folder]} {
            set foreign [lsort [lmap entry [glob -nocomplain -tails -directory $folder *] {
                expr {$entry in {xschem ota settle psrr dc} ? [continue] : $entry}
            }]]
            if {[llength $foreign] > 0} {
                error "didas size: -closure '$closure' holds '[lindex $foreign 0]', which is not a folder of a closure run"
            }
        }
    }

    # outputs, each its own file and none an input
    set taken [dict create [file normalize $source] "the datasheet"]
    foreach option {-knobs -pelgrom} {
        if {[dict get $options $option] ne ""} {
            dict set taken [file normalize [dict get $options $option]] $option
        }
    }
    foreach option {-o -report -predictions -record} {
        set path [dict get $options $option]
        if {$path eq ""} { continue }
        ::didas::output::writable "didas size" $option $path
        set normal [file normalize $path]
        if {[dict exists $taken $normal]} {
            error "didas size: $option '$path' is also [dict get $taken $normal]"
        }
        dict set taken $normal $option
    }
    return $options
}

# ---------------------------------------------------------------- command
# -closure simulates and closes the design and -record writes the closed
# knobs, the closure's run count and its log; -knobs sizes at recorded
# knobs without simulating.  With neither, the sizing stays at its
# starting point.  Every output is written whole or not at all.

proc ::didas::size::main {arguments} {
    variable root
    variable rules
    variable synopsis
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        puts stderr "usage: $synopsis"
        return 1
    }
    set source [lindex $arguments 0]
    set limits [file join $root signoff dual_refbuf.limits.toml]
    set corners {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}

    if {[catch {
        set options [options $source [lrange $arguments 1 end]]
        set workers [dict get $options -j]
        set sheet [::didas::datasheet::read $source]
        set context [context $sheet [dict get $options -tables] [dict get $options -pelgrom]]
        set budget [dict get $context budget]
        set target [expr {2.0 ** -([dict get $budget resolution] + 1) * [dict get $budget reference] \
                              / [dict get $rules margin]}]
        set unit [dict get $context ibias_min]
        set vcm_sink [expr {int(ceil([dict get $budget vcm charge] / ([dict get $rules vcm_slew_share] \
                                * [dict get $budget window]) / $unit - 1e-9))}]

        # start at the f_ug rule, or the most that the current budget allows
        set n2 [at_density [dict get $context tables] nfet_g5v0d10v5 ss 125 [dict get $rules follower_length] \
                    1.2 [dict get $budget reference] 1e-7]
        set start [expr {int(ceil([dict get $budget vref gm] / [dict get $n2 gm_id] / $unit))}]
        set spare [most_units $context vref [dict create vcm $vcm_sink]]
        if {$spare < [dict get $rules vref_sink_least]} {
            error "size: the binding constraint is supply_current: [format %.1f [expr {1e6 * [dict get $context supply]}]] uA\
leaves $spare IBIAS units for the VREF follower, fewer than [dict get $rules vref_sink_least]"
        }
        set knobs [dict create vref_sink [expr {min($start, $spare)}] vcm_sink $vcm_sink vref_comp 0 vcm_comp 0]
        set head [format "Closure: target 2^-(N+1) x VREF_IN / m = %.4f mV (N = %d, m = %.2f); f_ug rule start %d units, current budget allows %d" \
                      [expr {1e3 * $target}] [dict get $budget resolution] [dict get $rules margin] $start $spare]
        set record ""
        if {[dict get $options -closure] ne ""} {
            set started [clock milliseconds]
            set closed [closure_run $context $knobs [dict get $options -closure] $corners $workers $target $limits]
            set figures [dict create runs [dict get $closed runs] \
                             seconds [expr {max(1, ([clock milliseconds] - $started) / 1000)}] \
                             workers $workers cores [::didas::pool::cores]]
            set design [dict get $closed design]
            set log [dict get $closed log]
            set closure [list $head {*}$log [figures_line $figures]]
            set record [record_text [dict get $design knobs] $figures [list $head {*}$log] $source]
        } elseif {[dict get $options -knobs] ne ""} {
            set path [dict get $options -knobs]
            lassign [read_record $path] knobs log figures
            check_knobs $context $knobs "the closure record '$path'"
            set design [design $context $knobs]
            set closure [list "Closure recorded in $path:" {*}$log [figures_line $figures]]
        } else {
            set design [design $context $knobs]
            set closure [list $head "  not simulated: the sizing stands at its starting point"]
        }
        set text [report $context $design $source $closure]
        set predictions [predict $context $design $limits $corners]

        set files {}
        foreach {option body} [list -o [sizing_text [dict get $design sizing] $source] \
                                   -report $text\n -predictions [predictions_text $predictions $source] \
                                   -record $record] {
            set path [dict get $options $option]
            if {$path ne ""} { dict set files $path $body }
        }
        ::didas::output::commit "didas size" $files
    } message]} {
        puts stderr [join [split [string trim $message] \n] " "]
        return 1
    }

    puts [::didas::budget::report $budget $source]
    puts ""
    puts $text
    return 0
}

# ---------------------------------------------------------------- closure record
# The closed knobs, the closure's ngspice runs and wall time with the
# workers it had, and its log, so that the sizing can be made again from
# the datasheet without its simulations.

proc ::didas::size::figures_line {figures} {
    format "  %d ngspice runs in %.1f minutes, %d workers on %d cores" [dict get $figures runs] \
        [expr {[dict get $figures seconds] / 60.0}] [dict get $figures workers] [dict get $figures cores]
}

proc ::didas::size::record_text {knobs figures log source} {
    variable knob_names
    set lines [list \
        "# =============================================================================" \
        "# closure.tcl  Knobs that the sizing closure of didas size closed on" \
        "# =============================================================================" \
        "# Generated by didas size -closure from $source." "" \
        "knobs \{"]
    foreach key $knob_names {
        lappend lines [format "    %-9s %s" $key [dict get $knobs $key]]
    }
    lappend lines "\}" "closure \{"
    foreach key {runs seconds workers cores} {
        lappend lines [format "    %-7s %s" $key [dict get $figures $key]]
    }
    lappend lines "\}" "log \{"
    foreach line $log {
        lappend lines "    [list $line]"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Returns the knobs, the log and the closure's figures of a record.
proc ::didas::size::read_record {path} {
    variable knob_names
    if {![file readable $path]} {
        error "size: cannot read the closure record '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} { continue }
        append body $line \n
    }
    if {[catch {dict size $body}]} {
        error "size: the closure record '$path' is not a dict of knobs, closure and log"
    }
    foreach key {knobs log} {
        if {![dict exists $body $key]} {
            error "size: the closure record '$path' has no '$key'"
        }
    }

    # knobs
    set knobs [dict get $body knobs]
    if {[catch {dict size $knobs}]} {
        error "size: the knobs of the closure record '$path' are not a dict"
    }
    set seen {}
    foreach {key value} $knobs {
        if {$key ni $knob_names} {
            error "size: the closure record '$path' has an unknown knob '$key'"
        }
        if {$key in $seen} {
            error "size: the closure record '$path' gives the knob '$key' twice"
        }
        lappend seen $key
        if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
            error "size: the closure record '$path' gives $key '$value', not a whole number"
        }
    }
    foreach key $knob_names {
        if {![dict exists $knobs $key]} {
            error "size: the closure record '$path' has no knob '$key'"
        }
    }

    # run count, wall time and workers
    if {![dict exists $body closure]} {
        error "size: the closure record '$path' has no 'closure' with its run count"
    }
    set figures [dict get $body closure]
    if {[catch {dict size $figures}]} {
        error "size: the closure figures of the record '$path' are not a dict"
    }
    foreach key {runs seconds workers cores} {
        if {![dict exists $figures $key]} {
            error "size: the closure record '$path' has no closure figure '$key'"
        }
        set value [dict get $figures $key]
        if {![regexp {^[1-9][0-9]*$} $value]} {
            error "size: the closure record '$path' gives the closure figure $key '$value', not a whole number of 1 or more"
        }
    }
    return [list $knobs [dict get $body log] $figures]
}
