# =============================================================================
# prove.tcl  Didas predictions against ngspice at the sign-off corners
# =============================================================================

namespace eval ::didas::prove {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable limits [file join $root signoff dual_refbuf.limits.toml]
    variable bench  [file join $root benches dc.sp]
    variable work   [file join $root build didas prove]

    # loop and offset names, and the stage each stands for
    variable loops {vref refbuf_stage_vref vcm refbuf_stage_vcm}

    # roles every stage must predict
    variable roles {tail pair_in load_in sink_in mirror_out n1 n2 n3 n4}

    variable tolerance 0.25
    variable samples   300
    variable bias      1e-6
    variable load      100e-12
    variable top       1.0

    # ngspice's expansion of the kit's binned transistor subcircuits grows
    # faster than the number of copies in a deck, so one stage a deck runs
    # quickest.  The divider has no bins and runs ten copies a deck.
    variable copies {stage 1 divider 10}
    variable seeds  {refbuf_stage_vref 100000 refbuf_stage_vcm 200000 refbuf_divider 300000}

    # A sample this far off (mV) is a second operating point, not mismatch.
    variable wrong 50.0
}

# ---------------------------------------------------------------- numbers

proc ::didas::prove::number {value what} {
    if {![::didas::sizing::is_number $value]} {
        error "prove: $what is not a number: '$value'"
    }
    return $value
}

# A Tcl dict keeps the last of two equal keys, so a repeated key is found
# by counting the words of the list.
proc ::didas::prove::table {value where {allowed {}}} {
    if {[catch {dict size $value}] || [llength $value] == 0} {
        error "prove: $where is not a dict"
    }
    set seen {}
    foreach {key entry} $value {
        if {$key in $seen} {
            error "prove: $where gives '$key' twice"
        }
        lappend seen $key
        if {$allowed ne "" && $key ni $allowed} {
            error "prove: $where has an unknown key '$key'"
        }
    }
    return $value
}

proc ::didas::prove::need {value key where} {
    if {![dict exists $value $key]} {
        error "prove: $where has no '$key'"
    }
    return [dict get $value $key]
}

# One entry at one corner: every key of needed, no other than allowed, and
# each a positive number unless listed as signed.
proc ::didas::prove::entry {value where needed allowed {signed {}}} {
    table $value $where $allowed
    foreach key $needed { need $value $key $where }
    dict for {key number} $value {
        number $number "$key of $where"
        if {$key ni $signed && $number <= 0} {
            error "prove: $key of $where is not positive: '$number'"
        }
    }
    return $value
}

proc ::didas::prove::cornered {value corners where} {
    table $value $where
    foreach corner [dict keys $value] {
        if {$corner ni $corners} {
            error "prove: $where has corner '$corner', which the predictions do not list"
        }
    }
    foreach corner $corners { need $value $corner $where }
    return $value
}

# ---------------------------------------------------------------- predictions

proc ::didas::prove::read {path} {
    if {![file readable $path]} {
        error "prove: cannot read predictions '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} { continue }
        append body $line \n
    }
    set where "predictions '$path'"
    table $body $where {corners devices loops supply offset}
    foreach key {corners devices loops supply offset} { need $body $key $where }

    set corners [dict get $body corners]
    if {[llength $corners] == 0} {
        error "prove: $where lists no corners"
    }
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        error "prove: $where lists a corner twice"
    }

    dict for {stage devices} [table [dict get $body devices] "devices of $where"] {
        dict for {role values} [table $devices "stage $stage of $where"] {
            dict for {corner value} [cornered $values $corners "$stage $role of $where"] {
                entry $value "$stage $role at $corner of $where" {gm id} {gm id}
            }
        }
    }
    dict for {loop values} [table [dict get $body loops] "loops of $where"] {
        dict for {corner value} [cornered $values $corners "loop $loop of $where"] {
            entry $value "loop $loop at $corner of $where" {fug} {fug pm} {pm}
        }
    }
    dict for {corner value} [cornered [dict get $body supply] $corners "supply of $where"] {
        number $value "the supply at $corner of $where"
        if {$value <= 0} {
            error "prove: the supply at $corner of $where is not positive: '$value'"
        }
    }
    dict for {loop value} [table [dict get $body offset] "offset of $where"] {
        entry $value "offset $loop of $where" {sigma_mv} {sigma_mv}
    }
    return $body
}

# The predictions against the sizing and the limits: known stages, roles
# and corners, every stage with the least set of roles, both loops.
proc ::didas::prove::check {predictions sizing limits {where "the predictions"}} {
    variable loops
    variable roles
    set known [signoff $limits]
    foreach corner [dict get $predictions corners] {
        if {$corner ni $known} {
            error "prove: $where list corner '$corner', which the limits file does not have"
        }
        ::didas::measure::corner $limits $corner
    }
    set stages [dict keys [dict get $sizing stages]]
    dict for {stage devices} [dict get $predictions devices] {
        if {$stage ni $stages} {
            error "prove: $where name stage '$stage', which the sizing does not have"
        }
        dict for {role values} $devices {
            if {![dict exists $sizing stages $stage devices $role]} {
                error "prove: $where name role '$role' of $stage, which the sizing does not have"
            }
            set model [dict get $sizing stages $stage devices $role model]
            if {[dict get $::didas::sizing::models $model kind] ne "fet"} {
                error "prove: role '$role' of $stage in $where is a $model, not a transistor"
            }
        }
    }
    foreach stage $stages {
        foreach role $roles {
            if {![dict exists $predictions devices $stage $role]} {
                error "prove: $where have no role '$role' of $stage"
            }
        }
    }
    foreach key {loops offset} {
        foreach loop [dict keys [dict get $predictions $key]] {
            if {![dict exists $loops $loop]} {
                error "prove: $where name $key '$loop', not one of [dict keys $loops]"
            }
        }
        foreach loop [dict keys $loops] {
            if {![dict exists $predictions $key $loop]} {
                error "prove: $where have no $key of '$loop'"
            }
        }
    }
    dict for {loop stage} $loops {
        if {$stage ni $stages} {
            error "prove: the sizing has no stage '$stage' for the $loop loop"
        }
    }
}

# ---------------------------------------------------------------- netlists

proc ::didas::prove::slurp {path} {
    if {![file readable $path]} {
        error "prove: cannot read netlist '$path'"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# The fingers of a role in a cell's netlist, as {instance model} in
# ngspice's lower case, in the netlist's order.
proc ::didas::prove::fingers {text role} {
    set result {}
    set pattern "^X[string toupper $role]_\\d+\\s"
    foreach line [split $text \n] {
        if {![regexp $pattern $line]} { continue }
        set words [regexp -all -inline {\S+} $line]
        lappend result [list [string tolower [lindex $words 0]] [string tolower [lindex $words 5]]]
    }
    return $result
}

# The stage with the gates of its pair_fb fingers moved from V1 to a new
# port FB, as a subcircuit named stage_open.
proc ::didas::prove::opened {text stage} {
    set ports $::didas::stage::ports
    set header ".subckt $stage [join $ports]"
    set lines {}
    set found 0
    set moved 0
    foreach line [split $text \n] {
        if {[string trim $line] eq $header} {
            set line ".subckt ${stage}_open [join $ports] FB"
            incr found
        } elseif {[string trim $line] eq ".ends $stage"} {
            set line ".ends ${stage}_open"
        } elseif {[regexp {^XPAIR_FB_\d+\s} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[lindex $words 2] ne "V1"} {
                error "prove: [lindex $words 0] of $stage has its gate on [lindex $words 2], not V1"
            }
            set line [join [lreplace $words 2 2 FB]]
            incr moved
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "prove: the netlist of $stage does not open with '$header'"
    }
    if {$moved == 0} {
        error "prove: the netlist of $stage has no pair_fb finger"
    }
    return [join $lines \n]
}

# Each predicted role's fingers, held to the finger count of the sizing so
# that a stale netlist fails.
proc ::didas::prove::devices {predictions sizing netlists} {
    set result {}
    dict for {stage roles} [dict get $predictions devices] {
        set text [slurp [file join $netlists $stage.spice]]
        foreach role [dict keys $roles] {
            set found [fingers $text $role]
            set wanted [dict get $sizing stages $stage devices $role fingers]
            if {[llength $found] != $wanted} {
                error "prove: the netlist of $stage has [llength $found] fingers of $role, the sizing $wanted"
            }
            dict set result $stage $role $found
        }
    }
    return $result
}

# Mid-point ratio of the divider from its segment counts.
proc ::didas::prove::ratio {netlists} {
    set text [slurp [file join $netlists refbuf_divider.spice]]
    set upper [llength [fingers $text rupper]]
    set lower [llength [fingers $text rlower]]
    if {$upper == 0 || $lower == 0} {
        error "prove: the divider netlist has $upper upper and $lower lower segments"
    }
    return [expr {double($lower) / ($upper + $lower)}]
}

# ---------------------------------------------------------------- decks
# Each deck builder returns the deck text and the names it prints.

# The dc bench at the corner with every finger's gm and id printed.
proc ::didas::prove::op_deck {header netlists devices} {
    variable bench
    set text [::didas::bench::deck $bench $netlists $header]
    if {![regexp -line {^XTOP\s.*\sdual_refbuf\s*$} $text]} {
        error "prove: the dc bench has no XTOP instance of dual_refbuf"
    }
    set instances {}
    foreach {instance cell nets} $::didas::core::cells {
        dict set instances $cell [string tolower $instance]
    }
    set prints {}
    set names {idd_ua}
    dict for {stage roles} $devices {
        dict for {role found} $roles {
            foreach finger $found {
                lassign $finger name model
                foreach quantity {gm id} {
                    set vector "@m.xtop.xcore.x[dict get $instances $stage].$name.m$model\[$quantity\]"
                    lappend prints "print $vector"
                    lappend names $vector
                }
            }
        }
    }
    set at [string first "\n.endc" $text]
    if {$at < 0} {
        error "prove: the dc bench has no .endc"
    }
    set text [string replace $text $at $at "\n[join $prints \n]\n"]
    return [list $text $names]
}

# Loop gain of a stage by Middlebrook's double injection at the gates of
# pair_fb: Tv = -v(V1)/v(FB) with the voltage injected, Ti the return ratio
# of the injected current, T = (Tv Ti - 1) / (Tv + Ti + 2).  Both sources
# carry no DC, so the operating point is that of the closed loop.
proc ::didas::prove::loop_deck {header stage netlist input} {
    variable bias
    variable load
    set lines [list "* prove: loop gain of $stage" [dict get $header text] \
                   ".include $netlist" "" \
                   "* supplies and input" \
                   "VDD    VDD    0      [dict get $header vdd]" \
                   "VIN    IN     0      $input" \
                   "IBIAS  VDD    IBIAS  $bias" "" \
                   "* stage, load and injection" \
                   "XSTAGE VDD 0 IBIAS IN OUT V1 FB ${stage}_open" \
                   "CLOAD  OUT    0      $load" \
                   "VLOOP  FB     V1     DC 0 AC 1" \
                   "ILOOP  0      FB     DC 0 AC 0" "" \
                   .control \
                   "set num_threads=1" \
                   op \
                   "ac dec 40 1 1g" \
                   "let tv = -v(v1) / v(fb)" \
                   "alter @vloop\[acmag\] = 0" \
                   "alter @iloop\[acmag\] = 1" \
                   "ac dec 40 1 1g" \
                   "let ti = i(vloop) / (1 - i(vloop))" \
                   "let gain = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)" \
                   "let gain_mag = mag(gain)" \
                   "let gain_deg = 180 / pi * cph(gain)" \
                   "meas ac crossing when gain_mag=1 fall=1" \
                   "meas ac crossing_deg find gain_deg at=\$&crossing" \
                   "let fug_hz = crossing" \
                   "let pm_deg = 180 + crossing_deg" \
                   "let dc_deg = gain_deg\[0\]" \
                   "print fug_hz" "print pm_deg" "print dc_deg" \
                   .endc .end]
    return [list [join $lines \n]\n {fug_hz pm_deg dc_deg}]
}

# Copies of a stage, each with its own mismatch, its output against its
# input and, where follower is set, V1 against its output.
proc ::didas::prove::stage_deck {header stage netlist input seed first count follower} {
    variable bias
    set lines [list "* prove: mismatch of $stage, samples $first to [expr {$first + $count - 1}]" \
                   [dict get $header text] ".option seed=$seed" ".include $netlist" "" \
                   "VDD    VDD    0      [dict get $header vdd]" \
                   "VIN    IN     0      $input"]
    set measures {}
    set names {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend lines "IBIAS$i VDD IBIAS$i $bias" "X$i VDD 0 IBIAS$i IN OUT$i V1_$i $stage"
        lappend measures "let out_mv_$i = (v(out$i) - v(in)) * 1e3" "print out_mv_$i"
        lappend names out_mv_$i
        if {$follower} {
            lappend measures "let follower_mv_$i = (v(v1_$i) - v(out$i)) * 1e3" "print follower_mv_$i"
            lappend names follower_mv_$i
        }
    }
    lappend lines "" .control "set num_threads=1" op {*}$measures .endc .end
    return [list [join $lines \n]\n $names]
}

# Copies of the divider from an ideal top; the matching load hangs on the
# same source, as on VREF_OUT in the core, and does not touch MID.
proc ::didas::prove::divider_deck {header netlist ratio seed first count} {
    variable top
    set lines [list "* prove: mismatch of refbuf_divider, samples $first to [expr {$first + $count - 1}]" \
                   [dict get $header text] ".option seed=$seed" ".include $netlist" "" \
                   "VTOP   TOP    0      $top"]
    set measures {}
    set names {}
    for {set i $first} {$i < $first + $count} {incr i} {
        lappend lines "X$i TOP MID$i TOP 0 refbuf_divider"
        lappend measures "let mid_mv_$i = (v(mid$i) - $ratio * v(top)) * 1e3" "print mid_mv_$i"
        lappend names mid_mv_$i
    }
    lappend lines "" .control "set num_threads=1" op {*}$measures .endc .end
    return [list [join $lines \n]\n $names]
}

# ---------------------------------------------------------------- printed values
# Lines "name = value" as ngspice's print writes them.  Returns a dict of
# the wanted names; a missing, doubled or garbled value fails.

proc ::didas::prove::values {text names} {
    set wanted {}
    foreach name $names { dict set wanted $name 1 }
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} { continue }
        if {![dict exists $wanted $name]} { continue }
        if {[dict exists $found $name]} {
            error "prove: '$name' is printed twice"
        }
        dict set found $name [number $value "'$name'"]
    }
    set missing {}
    foreach name $names {
        if {![dict exists $found $name]} { lappend missing $name }
    }
    if {[llength $missing] > 0} {
        error "prove: [llength $missing] of [llength $names] values are missing, the first '[lindex $missing 0]'"
    }
    return $found
}

# ---------------------------------------------------------------- statistics

proc ::didas::prove::spread {values what} {
    variable wrong
    set count [llength $values]
    if {$count < 2} {
        error "prove: a spread of $what needs two samples or more, not $count"
    }
    set index 0
    foreach value $values {
        incr index
        number $value "sample $index of $what"
        if {abs($value) > $wrong} {
            error "prove: sample $index of $what is $value mV, a second operating point"
        }
    }
    if {[llength [lsort -unique -real $values]] == 1} {
        error "prove: all $count samples of $what are equal, so no mismatch was drawn"
    }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values { set squares [expr {$squares + ($value - $mean) ** 2}] }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# VCM - VREF_OUT/2 holds the VCM stage, the divider and half of the VREF
# follower (V1 - VREF_OUT), which are independent.
proc ::didas::prove::combined {stage divider follower} {
    foreach value [list $stage $divider $follower] {
        number $value "a part of the VCM spread"
        if {$value < 0} { error "prove: a spread of $value is negative" }
    }
    return [expr {sqrt($stage ** 2 + $divider ** 2 + $follower ** 2 / 4.0)}]
}

# ---------------------------------------------------------------- comparing

proc ::didas::prove::verdict {prediction simulation} {
    variable tolerance
    number $prediction "the prediction"
    number $simulation "the simulation"
    if {[::didas::measure::within $prediction $simulation [expr {$tolerance * abs($simulation)}]]} {
        return pass
    }
    return miss
}

proc ::didas::prove::row {quantity corner prediction simulation} {
    if {$prediction eq ""} {
        return [list $quantity $corner - [format %.4g $simulation] - -]
    }
    set ratio -
    if {$simulation != 0} {
        set ratio [format %.3f [expr {double($prediction) / $simulation}]]
    }
    return [list $quantity $corner [format %.4g $prediction] [format %.4g $simulation] $ratio \
                [verdict $prediction $simulation]]
}

# Rows of every prediction against the simulated figures, quantity by
# quantity.  A row without a prediction shows a simulated figure only.
proc ::didas::prove::compare {predictions simulated} {
    variable loops
    set corners [dict get $predictions corners]
    set rows {}
    dict for {stage roles} [dict get $predictions devices] {
        dict for {role values} $roles {
            foreach quantity {gm id} {
                foreach corner $corners {
                    set where "$stage $role $quantity at $corner"
                    lappend rows [row $stage.$role.$quantity $corner \
                                      [dict get $values $corner $quantity] \
                                      [simulated $simulated [list $corner devices $stage $role $quantity] $where]]
                }
            }
        }
    }
    foreach corner $corners {
        lappend rows [row supply $corner [dict get $predictions supply $corner] \
                          [simulated $simulated [list $corner supply] "the supply at $corner"]]
    }
    dict for {loop values} [dict get $predictions loops] {
        foreach quantity {fug pm} {
            foreach corner $corners {
                set prediction [expr {[dict exists $values $corner $quantity] ? [dict get $values $corner $quantity] : ""}]
                lappend rows [row $loop.$quantity $corner $prediction \
                                  [simulated $simulated [list $corner loops $loop $quantity] "the $loop $quantity at $corner"]]
            }
        }
    }
    set sampled [lmap corner $corners {
        if {![dict exists $simulated $corner offset]} continue
        set corner
    }]
    if {[llength $sampled] == 0} {
        error "prove: no corner has a Monte Carlo result"
    }
    foreach loop [dict keys [dict get $predictions offset]] {
        foreach corner $sampled {
            lappend rows [row $loop.sigma_mv $corner [dict get $predictions offset $loop sigma_mv] \
                              [simulated $simulated [list $corner offset $loop] "the $loop spread at $corner"]]
        }
    }
    foreach part {vcm_stage divider follower} {
        foreach corner $sampled {
            lappend rows [row $part.sigma_mv $corner "" \
                              [simulated $simulated [list $corner offset $part] "the $part spread at $corner"]]
        }
    }
    return $rows
}

proc ::didas::prove::simulated {simulated keys what} {
    if {![dict exists $simulated {*}$keys]} {
        error "prove: the simulation gives no value for $what"
    }
    return [number [dict get $simulated {*}$keys] $what]
}

proc ::didas::prove::misses {rows} {
    set count 0
    foreach row $rows {
        if {[lindex $row 5] eq "miss"} { incr count }
    }
    return $count
}

proc ::didas::prove::compared {rows} {
    set count 0
    foreach row $rows {
        if {[lindex $row 5] ne "-"} { incr count }
    }
    return $count
}

proc ::didas::prove::format_rows {rows} {
    set lines [list [format "%-32s %-8s %11s %11s %7s %s" quantity corner prediction simulation ratio verdict]]
    foreach row $rows {
        lappend lines [format "%-32s %-8s %11s %11s %7s %s" {*}$row]
    }
    return $lines
}

# ---------------------------------------------------------------- running
# Jobs of every run: one operating point and two loops a corner, and the
# mismatch copies at the Monte Carlo corners.  Each job is a pool job with
# its kind, corner, part and printed names.

proc ::didas::prove::jobs {predictions sizing netlists limits work sampled samples} {
    variable loops
    variable copies
    variable seeds
    set devices [devices $predictions $sizing $netlists]
    set ratio   [ratio $netlists]
    set divider [file normalize [file join $netlists refbuf_divider.spice]]
    set result {}
    set monte  {}
    foreach corner [dict get $predictions corners] {
        set header [::didas::bench::header $limits $corner]
        lassign [op_deck $header $netlists $devices] text names
        lappend result [job $work $corner op $text $names [dict create kind op]]

        dict for {loop stage} $loops {
            set folder [file join $work $corner loop_$loop]
            file mkdir $folder
            set netlist [file normalize [file join $folder ${stage}_open.spice]]
            spit $netlist [opened [slurp [file join $netlists $stage.spice]] $stage]
            lassign [loop_deck $header $stage $netlist [dict get $sizing stages $stage input]] text names
            lappend result [job $work $corner loop_$loop $text $names [dict create kind loop loop $loop]]
        }

        if {$corner ni $sampled} { continue }
        set header [::didas::bench::header $limits $corner 1]
        dict for {loop stage} $loops {
            set netlist [file normalize [file join $netlists $stage.spice]]
            set step [dict get $copies stage]
            for {set first 1} {$first <= $samples} {incr first $step} {
                set count [expr {min($step, $samples - $first + 1)}]
                lassign [stage_deck $header $stage $netlist [dict get $sizing stages $stage input] \
                             [expr {[dict get $seeds $stage] + $first}] $first $count \
                             [expr {$loop eq "vref"}]] text names
                lappend monte [job $work $corner [format %s_%03d $stage $first] $text $names \
                                   [dict create kind stage stage $stage]]
            }
        }
        set step [dict get $copies divider]
        for {set first 1} {$first <= $samples} {incr first $step} {
            set count [expr {min($step, $samples - $first + 1)}]
            lassign [divider_deck $header $divider $ratio [expr {[dict get $seeds refbuf_divider] + $first}] \
                         $first $count] text names
            lappend monte [job $work $corner [format refbuf_divider_%03d $first] $text $names \
                               [dict create kind divider]]
        }
    }
    return [concat $result $monte]
}

proc ::didas::prove::job {work corner name text names fields} {
    set folder [file join $work $corner $name]
    file mkdir $folder
    set deck [file join $folder deck.sp]
    spit $deck $text
    return [dict merge $fields [dict create deck $deck folder $folder corner $corner names $names]]
}

proc ::didas::prove::spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The simulated figures of every corner from the outputs in job order.
proc ::didas::prove::collect {jobs outputs} {
    variable loops
    set simulated {}
    set samples {}
    foreach job $jobs output $outputs {
        set corner [dict get $job corner]
        if {[catch {values $output [dict get $job names]} found]} {
            error "$found in [dict get $job deck]"
        }
        switch -- [dict get $job kind] {
            op {
                dict set simulated $corner supply [expr {[dict get $found idd_ua] * 1e-6}]
                dict for {name value} $found {
                    if {![regexp {^@m\.xtop\.xcore\.x([^.]+)\.x(.+)_\d+\.m[^\[]+\[(gm|id)\]$} $name \
                              -> instance role quantity]} { continue }
                    set stage [stage_of $instance]
                    set key [list $corner devices $stage $role $quantity]
                    set sum [expr {[dict exists $simulated {*}$key] ? [dict get $simulated {*}$key] : 0.0}]
                    dict set simulated {*}$key [expr {$sum + $value}]
                }
                dict for {stage roles} [dict get $simulated $corner devices] {
                    dict for {role quantities} $roles {
                        dict set simulated $corner devices $stage $role id \
                            [expr {abs([dict get $quantities id])}]
                    }
                }
            }
            loop {
                set loop [dict get $job loop]
                if {abs([dict get $found dc_deg]) > 90} {
                    error "prove: the $loop loop at $corner has a phase of [dict get $found dc_deg] degrees at 1 Hz, not negative feedback"
                }
                dict set simulated $corner loops $loop fug [dict get $found fug_hz]
                dict set simulated $corner loops $loop pm [dict get $found pm_deg]
            }
            stage {
                set stage [dict get $job stage]
                dict for {name value} $found {
                    regexp {^([a-z]+)_mv_\d+$} $name -> part
                    dict lappend samples [list $corner $stage.$part] $value
                }
            }
            divider {
                dict for {name value} $found {
                    dict lappend samples [list $corner divider] $value
                }
            }
        }
    }

    set vref [dict get $loops vref]
    set vcm  [dict get $loops vcm]
    set sampled [lsort -unique [lmap key [dict keys $samples] {lindex $key 0}]]
    foreach corner $sampled {
        set sigmas {}
        foreach {part key} [list vref $vref.out follower $vref.follower vcm_stage $vcm.out divider divider] {
            if {![dict exists $samples [list $corner $key]]} {
                error "prove: no samples of $key at $corner"
            }
            dict set sigmas $part [lindex [spread [dict get $samples [list $corner $key]] "$key at $corner"] 1]
        }
        dict set sigmas vcm [combined [dict get $sigmas vcm_stage] [dict get $sigmas divider] \
                                 [dict get $sigmas follower]]
        dict set simulated $corner offset $sigmas
    }
    return $simulated
}

proc ::didas::prove::stage_of {instance} {
    foreach {name cell nets} $::didas::core::cells {
        if {[string tolower $name] eq $instance} { return $cell }
    }
    error "prove: no core cell has the instance x$instance"
}

# ---------------------------------------------------------------- listed misses
# One comparison a line: the quantity and the corner as the report names
# them, then the reason.  Returns a dict of {quantity corner} to reason.

proc ::didas::prove::listed {path predictions} {
    if {![file isfile $path] || ![file readable $path]} {
        error "prove: cannot read listed misses '$path'"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set known [comparable $predictions]
    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> quantity corner reason]} {
            error "prove: listed misses '$path' line $number names no quantity, corner and reason: '$line'"
        }
        set key [list $quantity $corner]
        if {![dict exists $known $key]} {
            error "prove: listed misses '$path' line $number names '$quantity $corner', which the proof does not compare"
        }
        if {[dict exists $result $key]} {
            error "prove: listed misses '$path' line $number lists '$quantity $corner' twice"
        }
        dict set result $key $reason
    }
    return $result
}

# Every {quantity corner} that has a prediction, as compare names them.  A
# run compares the spreads only at its Monte Carlo corners.
proc ::didas::prove::comparable {predictions} {
    set corners [dict get $predictions corners]
    set result {}
    dict for {stage roles} [dict get $predictions devices] {
        foreach role [dict keys $roles] {
            foreach quantity {gm id} {
                foreach corner $corners { dict set result [list $stage.$role.$quantity $corner] 1 }
            }
        }
    }
    foreach corner $corners { dict set result [list supply $corner] 1 }
    dict for {loop values} [dict get $predictions loops] {
        foreach quantity {fug pm} {
            foreach corner $corners {
                if {[dict exists $values $corner $quantity]} {
                    dict set result [list $loop.$quantity $corner] 1
                }
            }
        }
    }
    foreach loop [dict keys [dict get $predictions offset]] {
        foreach corner $corners { dict set result [list $loop.sigma_mv $corner] 1 }
    }
    return $result
}

# The rows against the listed misses: the misses not listed, the listed
# comparisons that pass and those that this run did not compare.
proc ::didas::prove::sift {rows listed} {
    set unlisted {}
    set passing  {}
    set compared {}
    foreach row $rows {
        set key [lrange $row 0 1]
        set verdict [lindex $row 5]
        if {$verdict eq "-"} { continue }
        dict set compared $key 1
        if {$verdict eq "miss" && ![dict exists $listed $key]} {
            lappend unlisted $row
        } elseif {$verdict eq "pass" && [dict exists $listed $key]} {
            lappend passing $row
        }
    }
    set absent [lmap key [dict keys $listed] {
        if {[dict exists $compared $key]} continue
        set key
    }]
    return [dict create unlisted $unlisted passing $passing absent $absent]
}

# ---------------------------------------------------------------- proving

# The sizing file, with its path in every refusal.
proc ::didas::prove::sized {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "prove: cannot read sizing '$path'"
    }
    if {[catch {::didas::sizing::read $path} sizing]} {
        error $sizing
    }
    return $sizing
}

proc ::didas::prove::run {sizing_path predictions_path netlists work workers {sampled all} {samples ""}} {
    variable limits
    if {$samples eq ""} { set samples $::didas::prove::samples }
    set start [clock milliseconds]
    set sizing [sized $sizing_path]
    set predictions [read $predictions_path]
    check $predictions $sizing $limits "predictions '$predictions_path'"
    set corners [dict get $predictions corners]
    if {$sampled eq "all"} { set sampled $corners }
    if {[llength $sampled] == 0} {
        error "prove: -mc names no corner"
    }
    foreach corner $sampled {
        if {$corner ni $corners} {
            error "prove: -mc corner '$corner' is not a corner of predictions '$predictions_path'"
        }
    }
    if {![string is entier -strict $samples] || $samples < 2} {
        error "prove: the Monte Carlo needs two samples or more, not '$samples'"
    }

    file delete -force $work
    file mkdir $work
    set jobs [jobs $predictions $sizing $netlists $limits $work $sampled $samples]
    set outputs [::didas::pool::run $jobs $workers]
    set simulated [collect $jobs $outputs]
    set rows [compare $predictions $simulated]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    return [dict create rows $rows runs [llength $jobs] seconds $seconds corners $corners \
                sampled $sampled samples $samples misses [misses $rows] compared [compared $rows]]
}

proc ::didas::prove::report {result sizing_path predictions_path netlists} {
    set lines [list \
        "prove: $predictions_path against ngspice on $netlists, sized by $sizing_path" \
        "corners: [dict get $result corners]" \
        "Monte Carlo: [dict get $result samples] samples at [dict get $result sampled]" \
        [format "%d ngspice runs in %.1f s" [dict get $result runs] [dict get $result seconds]] \
        ""]
    lappend lines {*}[format_rows [dict get $result rows]] ""
    lappend lines "[dict get $result misses] misses in [dict get $result compared] comparisons"
    return [join $lines \n]
}

# The lines that close the report: how many misses the list holds, each
# miss not listed, and each listed comparison that passes or was not made.
proc ::didas::prove::tally {result list listed sifted} {
    set unlisted [dict get $sifted unlisted]
    if {$list eq ""} {
        set lines [list "no list of misses given"]
    } else {
        set held [expr {[dict get $result misses] - [llength $unlisted]}]
        set lines [list "$held of the misses listed in $list"]
    }
    foreach row $unlisted {
        lappend lines "miss not listed: [lindex $row 0] [lindex $row 1] at [lindex $row 4]"
    }
    foreach row [dict get $sifted passing] {
        set key [lrange $row 0 1]
        lappend lines "listed miss passes: [join $key] at [lindex $row 4] ([dict get $listed $key]), narrow the list"
    }
    foreach key [dict get $sifted absent] {
        lappend lines "listed miss not compared: [join $key] ([dict get $listed $key])"
    }
    return $lines
}

# ---------------------------------------------------------------- command
# Every refusal is one line on stderr with exit status 1, and the report
# file is written only once the proof has no miss outside its list.

proc ::didas::prove::main {arguments} {
    variable root
    variable limits
    variable work
    set usage "usage: didas prove SIZING PREDICTIONS ?-j WORKERS? ?-o REPORT? ?-n NETLISTS? ?-mc CORNERS? ?-misses FILE?"
    if {[llength $arguments] < 2 || [llength $arguments] % 2 != 0} {
        puts stderr $usage
        return 1
    }
    lassign $arguments sizing predictions
    set workers  [::didas::pool::cores]
    set output   ""
    set netlists [file join $root xschem]
    set sampled  all
    set list     ""
    if {[catch {
        foreach {option value} [lrange $arguments 2 end] {
            if {$option in {-o -n -misses} && $value eq ""} {
                error "prove: $option is empty"
            }
            switch -- $option {
                -j      { set workers $value }
                -o      { set output $value }
                -n      { set netlists $value }
                -mc     { set sampled $value }
                -misses { set list $value }
                default { error "prove: unknown option '$option', $usage" }
            }
        }
        if {$output ne ""} {
            ::didas::output::writable prove -o $output
        }
        if {![string is entier -strict $workers] || $workers < 1} {
            error "prove: -j '$workers' is not a whole number of 1 or more"
        }
        if {![file isdirectory $netlists]} {
            error "prove: -n '$netlists' is not a folder"
        }
        set body [read $predictions]
        set missing [lmap corner [signoff $limits] {
            if {$corner in [dict get $body corners]} continue
            set corner
        }]
        if {[llength $missing] > 0} {
            error "prove: predictions '$predictions' have no sign-off corner [join $missing {, }]"
        }
        set listed {}
        if {$list ne ""} { set listed [listed $list $body] }

        set result [run $sizing $predictions $netlists $work $workers $sampled]
        set sifted [sift [dict get $result rows] $listed]
        set text [join [list [report $result $sizing $predictions $netlists] \
                             {*}[tally $result $list $listed $sifted]] \n]
    } message]} {
        puts stderr [regsub -all {\s*\n\s*} [string trim $message] " "]
        return 1
    }
    puts $text

    set unlisted [dict get $sifted unlisted]
    if {[llength $unlisted] > 0} {
        lassign [lindex $unlisted 0] quantity corner prediction simulation ratio
        if {$list eq ""} {
            set count "[llength $unlisted] misses and no -misses list"
        } else {
            set count "[llength $unlisted] of [dict get $result misses] misses not listed in '$list'"
        }
        puts stderr "prove: $count, the first $quantity $corner at a ratio of $ratio"
        return 1
    }
    if {$output ne "" && [catch {::didas::output::commit prove [dict create $output $text\n]} message]} {
        puts stderr $message
        return 1
    }
    return 0
}

# The names of every [[corner]] table of the limits file.
proc ::didas::prove::signoff {limits} {
    if {![file readable $limits]} {
        error "prove: cannot read limits file '$limits'"
    }
    set channel [open $limits r]
    set text [::read $channel]
    close $channel
    set names {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        foreach line [split $block \n] {
            if {[string match {\[*} [string trim $line]]} { break }
            if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
                lappend names $name
                break
            }
        }
    }
    if {[llength $names] == 0} {
        error "prove: the limits file '$limits' has no corner"
    }
    return $names
}
