# =============================================================================
# size.test  Didas sizing: allocation, lookups, divider and bad datasheets
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work      [file join $root build tests size]
set datasheet [file join $root cace dual_refbuf.yaml]
set tables    [file join $root build didas tables]
set pelgrom   [file join $root build didas pelgrom coefficients.tcl]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- running

proc didas_size {path arguments} {
    global root work
    set status 0
    set printed [file join $work printed.txt]
    set errors  [file join $work errors.txt]
    if {[catch {exec [info nameofexecutable] [file join $root bin didas] size $path {*}$arguments \
                    > $printed 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set texts {}
    foreach path [list $printed $errors] {
        set channel [open $path r]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts]
}

proc variant {name source replacements} {
    global work
    set channel [open $source r]
    set text [read $channel]
    close $channel
    foreach {old new} $replacements {
        set at [string first $old $text]
        if {$at < 0} { error "variant $name: '$old' is not in $source" }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $work $name.yaml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc context {} {
    global datasheet tables pelgrom
    ::didas::size::context [::didas::datasheet::read $datasheet] $tables $pelgrom
}

# A closure record with the knobs given and the figures of a closure.
proc record {name knobs {figures {runs 98 seconds 800 workers 4 cores 8}}} {
    global work
    set path [file join $work $name.tcl]
    set channel [open $path w]
    puts $channel "knobs {$knobs}\nclosure {$figures}\nlog {{  closed at 13 units}}"
    close $channel
    return $path
}

proc outputs {names} {
    global work
    lmap name $names { file exists [file join $work $name] }
}

proc lines {text} {
    llength [split $text \n]
}

# ---------------------------------------------------------------- allocation
# Two terms of variance 4/a and 1/a at equal cost under a budget of 1 mV^2:
# sum sqrt(c w) = 3, so a = 6 and 3 um^2, and the variances add to 1.

test size-1.1 {the least-area split gives the hand areas} -body {
    set areas [::didas::size::allocate {big {4.0 1.0} small {1.0 1.0}} 1.0]
    list [format %.6f [dict get $areas big]] [format %.6f [dict get $areas small]]
} -result {6.000000 3.000000}

test size-1.2 {the split uses the whole budget} -body {
    set terms {pair {3.0 2.0} load {0.5 8.0} follower {2.0 4.0}}
    set areas [::didas::size::allocate $terms 0.49]
    set sum 0.0
    dict for {name term} $terms {
        set sum [expr {$sum + [lindex $term 0] / [dict get $areas $name]}]
    }
    format %.6f $sum
} -result 0.490000

test size-1.3 {the split does not depend on the order of the terms} -body {
    set first  [::didas::size::allocate {a {9.0 1.0} b {1.0 4.0}} 2.0]
    set second [::didas::size::allocate {b {1.0 4.0} a {9.0 1.0}} 2.0]
    list [expr {abs([dict get $first a] - [dict get $second a]) < 1e-12}] \
         [expr {abs([dict get $first b] - [dict get $second b]) < 1e-12}] \
         [expr {[dict get $first a] > [dict get $first b]}]
} -result {1 1 1}

test size-1.4 {an empty budget fails} -body {
    ::didas::size::allocate {a {1.0 1.0}} 0.0
} -returnCodes error -match glob -result {*leaves no variance*}

test size-1.5 {a term with no area cost fails} -body {
    ::didas::size::allocate {a {1.0 0.0}} 1.0
} -returnCodes error -match glob -result {*no area*}

# ---------------------------------------------------------------- density lookup
# The gm/ID found at a density gives that density back from the table.

test size-2.1 {the density search lands on the table's ID/W} -body {
    set point [::didas::tables::lookup $tables nfet_g5v0d10v5 tt 27 4.5 1.2 0.0 12]
    set density [dict get $point id_w]
    set found [::didas::size::at_density $tables nfet_g5v0d10v5 tt 27 4.5 1.2 0.0 $density]
    list [expr {abs([dict get $found gm_id] - 12) < 0.01}] \
         [expr {abs([dict get $found id_w] / $density - 1) < 0.001}]
} -result {1 1}

test size-2.2 {a density past the strong-inversion end of the table fails} -body {
    ::didas::size::at_density $tables nfet_g5v0d10v5 tt 27 4.5 1.2 0.0 1.0
} -returnCodes error -match glob -result {*cannot carry*}

test size-2.3 {a length outside the table fails and names its bin} -body {
    ::didas::size::at_density $tables nfet_g5v0d10v5 tt 27 17 1.2 0.0 1e-7
} -returnCodes error -result {tables: length 17 um is outside the table's 8.1 to 16 um in the model bin 8 to 20 um}

test size-2.4 {a corner that is not in the kit fails} -body {
    ::didas::size::at_density $tables nfet_g5v0d10v5 nokit 27 4.5 1.2 0.0 1e-7
} -returnCodes error -match glob -result {*nokit*}

test size-2.5 {a length on an edge fails and names both bins} -body {
    ::didas::size::at_density $tables nfet_g5v0d10v5 tt 27 4 1.2 0.0 1e-7
} -returnCodes error -result {tables: length 4 um is on the edge between the model bins 2 to 4 um and 4 to 8 um}

# ---------------------------------------------------------------- bin edges
# Lengths keep the rule edge_margin of 0.1 um from every model bin edge.  A
# length inside the margin steps up the 0.5 um grid until it is clear.

foreach {number length result} {
    1  2.0   2.5
    2  2.5   2.5
    3  1.95  2.5
    4  2.05  2.5
    5  1.9   1.9
    6  2.1   2.1
    7  1.0   1.5
    8  4.0   4.5
    9  8.0   8.5
    10 3.5   3.5
} {
    test size-12.$number "off_edge takes L $length to $result" -body {
        ::didas::size::off_edge $length
    } -result $result
}

foreach {number length result} {
    11 3.95  4
    12 4.05  4
    13 3.9   {}
    14 4.1   {}
    15 19.95 20
} {
    test size-12.$number "the edge near L $length" -body {
        ::didas::size::near_edge $length
    } -result $result
}

test size-12.16 {a chosen length goes to the grid, stops at the longest sample and steps off an edge} -body {
    lmap length {1.96 3.7 12.2 16.3 40} { ::didas::size::drawn_length $length }
} -result {2.5 4.5 12.5 16.0 16.0}

# One FET at the length given beside a MIM of 20 um, which the check leaves
# alone, since only the 5 V FETs have length bins.
proc one_device {length} {
    dict create stages [dict create refbuf_stage_vref [dict create devices \
        [dict create comp {model cap_mim_m3_1 w 20.0 l 20.0 fingers 1} \
                     n3 [list model nfet_g5v0d10v5 w 7.0 l $length fingers 4]]]] \
        core [dict create bias [dict create share_n {model nfet_g5v0d10v5 w 7.0 l 14.0 fingers 1}]]
}

foreach {number length result} {
    17 4.05 {size: n3 of refbuf_stage_vref has L 4.05 um, within 0.1 um of the model bin edge at 4 um}
    18 3.95 {size: n3 of refbuf_stage_vref has L 3.95 um, within 0.1 um of the model bin edge at 4 um}
    19 4.1  clear
    20 3.9  clear
} {
    test size-12.$number "the edge check of a device at L $length" -body {
        if {[catch {::didas::size::check_edges [one_device $length]} message]} {
            return $message
        }
        return clear
    } -result $result
}

test size-12.21 {the edge check names a bias device of the core} -body {
    set sizing [one_device 4.5]
    dict set sizing core bias share_vcm {model pfet_g5v0d10v5 w 16.0 l 8.0 fingers 1}
    catch {::didas::size::check_edges $sizing} message
    set message
} -result {size: share_vcm of core has L 8.0 um, within 0.1 um of the model bin edge at 8 um}

test size-12.22 {design refuses a fixed device put on an edge} -body {
    set saved $::didas::size::fixed
    dict set ::didas::size::fixed bias_castop l 4.0
    set status [catch {::didas::size::design [context] {vref_sink 13 vcm_sink 6 vref_comp 0 vcm_comp 0}} message]
    set ::didas::size::fixed $saved
    list $status $message
} -result {1 {size: bias_castop of refbuf_stage_vref has L 4.0 um, within 0.1 um of the model bin edge at 4 um}}

# The area of a load at its gm/ID rises with L.  An area between those at
# the 3.9 um and 4.1 um samples lies in the gap between two spans, and the
# search gives the start of the upper span.
proc load_area {length} {
    global tables
    set point [::didas::tables::lookup $tables nfet_g5v0d10v5 tt 27 $length 1.2 0.0 6.0]
    expr {1e-6 / [dict get $point id_w] * $length}
}

test size-12.23 {the length search gives the start of the upper span for an area in the gap} -body {
    set area [expr {0.5 * ([load_area 3.9] + [load_area 4.1])}]
    ::didas::size::length_for $tables nfet_g5v0d10v5 1.2 0.0 1e-6 6.0 $area
} -result 4.1

test size-12.24 {the length search lands inside a span on the area, and stops at both ends} -body {
    set area [load_area 5.0]
    set found [::didas::size::length_for $tables nfet_g5v0d10v5 1.2 0.0 1e-6 6.0 $area]
    list [expr {abs($found - 5.0) < 1e-6}] \
         [::didas::size::length_for $tables nfet_g5v0d10v5 1.2 0.0 1e-6 6.0 [expr {0.5 * [load_area 1.1]}]] \
         [::didas::size::length_for $tables nfet_g5v0d10v5 1.2 0.0 1e-6 6.0 [expr {2.0 * [load_area 16]}]]
} -result {1 1.1 16}

# 29 FETs in each stage and the five of the core's bias.
test size-12.25 {the sizing of make sizing has no length within 0.1 um of an edge} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    set groups {}
    dict for {stage body} [dict get $sizing stages] {
        lappend groups $stage [dict get $body devices]
    }
    lappend groups core [dict get $sizing core bias]
    set near {}
    set count 0
    foreach {place devices} $groups {
        dict for {role device} $devices {
            if {[dict get $device model] ni $::didas::tables::devices} { continue }
            incr count
            if {[::didas::size::near_edge [dict get $device l]] ne ""} {
                lappend near "$place $role [dict get $device l]"
            }
        }
    }
    list $count $near
} -result {63 {}}

# ---------------------------------------------------------------- worst picks

test size-3.1 {the worst corner is the greater value, in both orders} -body {
    set first  [::didas::size::worst {tt {a 0.10 b 0.30} ss_hot {a 0.20 b 0.25}} {a b}]
    set second [::didas::size::worst {ss_hot {a 0.20 b 0.25} tt {a 0.10 b 0.30}} {a b}]
    list [dict get $first corner] [dict get $first name] [dict get $second corner] [dict get $second name]
} -result {tt b tt b}

test size-3.2 {the worst of one figure over two corners, in both orders} -body {
    list [dict get [::didas::size::worst {tt {a 0.1} sf_hot {a 0.4}} a] corner] \
         [dict get [::didas::size::worst {sf_hot {a 0.4} tt {a 0.1}} a] corner]
} -result {sf_hot sf_hot}

# ---------------------------------------------------------------- divider
# 2 x segments x 4 / sink must be whole and even, and a half of 8,812.5 um of
# res_xhigh_po_1p41 (12.5 Mohm at 2 kohm a square), the width that
# 3000 um2 takes, needs at least 59 segments of at most 150 um: 12 units
# take the first even multiple of 3 from there, 60, and a load of 40;
# 7 units the first even multiple of 7, 70, and a load of 80; 16 units any
# even count, 60, and a load of 30, where the count alone would have taken
# 8 segments of 1,101.6 um.

test size-4.1 {the divider segments give a whole matching load} -body {
    set context [context]
    set twelve [::didas::size::divider $context 3000.0 12]
    set seven  [::didas::size::divider $context 3000.0 7]
    list [dict get $twelve segments] [dict get $twelve load] [dict get $seven segments] [dict get $seven load]
} -result {60 40 70 80}

test size-4.5 {no divider segment is longer than 150 um, and the count is the least that keeps it} -body {
    set context [context]
    set sixteen [::didas::size::divider $context 3000.0 16]
    set fewer [expr {[dict get $sixteen segments] - 2}]
    list [dict get $sixteen segments] [dict get $sixteen load] [expr {[dict get $sixteen l] <= 150.0}] \
         [expr {[dict get $sixteen l] * [dict get $sixteen segments] / $fewer > 150.0}]
} -result {60 30 1 1}

# With 0p69 (2000 um2) a half is 4,312.5 um and needs 29 segments or more.
# At 16 units 30 segments give a load of 15, which cannot stand half in
# each end, so the count goes on to 32 and a load of 16.
test size-4.7 {an odd matching load is passed over for the next count with an even one} -body {
    set divider [::didas::size::divider [context] 2000.0 16]
    list [dict get $divider model] [dict get $divider segments] [dict get $divider load]
} -result {res_xhigh_po_0p69 32 16}

test size-4.6 {a segment bound that no count can meet names the rule} -body {
    set saved $::didas::size::rules
    dict set ::didas::size::rules divider_length 10.0
    set status [catch {::didas::size::divider [context] 3000.0 16} message]
    set ::didas::size::rules $saved
    list $status $message
} -match glob -result {1 {size: no even segment count from 8 to 98 gives an even matching load for k = 16 / 4 with segments of at most 10.0 um}}

test size-4.2 {the divider width follows its area} -body {
    set context [context]
    list [dict get [::didas::size::divider $context 2000.0 12] model] \
         [dict get [::didas::size::divider $context 9000.0 12] model]
} -result {res_xhigh_po_0p69 res_xhigh_po_1p41}

test size-4.3 {a divider wider than every resistor fails} -body {
    ::didas::size::divider [context] 1e9 12
} -returnCodes error -match glob -result {*wider than every res_xhigh_po*}

# Hand resistance: 1.0 V over 1 % of 4 uA is 25 Mohm, 12.5 Mohm a half,
# whose segments in series give the sheet resistance times L / W.
test size-4.4 {the divider halves hold the hand resistance within 1 %} -body {
    set context [context]
    set divider [::didas::size::divider $context 3000.0 12]
    set sheet [dict get $context resistor rs]
    set half [expr {[dict get $divider segments] * $sheet * [dict get $divider l] / [dict get $divider w]}]
    expr {abs($half / 12.5e6 - 1) < 0.01}
} -result 1

# ---------------------------------------------------------------- design
# The pair term by hand: 2 A_VT^2 / (W L fingers) of the drawn pair.

set design [::didas::size::design [context] {vref_sink 13 vcm_sink 6 vref_comp 0 vcm_comp 0}]

test size-5.1 {the pair term is the hand Pelgrom figure of the drawn pair} -body {
    set pair [dict get $design sizing stages refbuf_stage_vref devices pair_in]
    set avt [dict get [::didas::pelgrom::read $pelgrom] devices pfet_g5v0d10v5 coefficient]
    set hand [expr {2 * $avt * $avt / ([dict get $pair w] * [dict get $pair l] * [dict get $pair fingers])}]
    expr {abs([dict get $design parts vref variance pair] / $hand - 1) < 1e-9}
} -result 1

test size-5.2 {both outputs meet |mean| + 3.8 sigma within the offset rows} -body {
    set misses {}
    foreach name {vref vcm} {
        set figure [expr {abs([dict get $design parts $name mean ota_mv]) + 3.8 * [dict get $design sigma $name]}]
        if {$figure > 3.0} { lappend misses "$name $figure" }
    }
    set misses
} -result {}

test size-5.3 {N2 carries k times N1 in whole fingers, and so does N4 over N3} -body {
    set devices [dict get $design sizing stages refbuf_stage_vref devices]
    list [expr {[dict get $devices n2 fingers] * 4 == [dict get $devices n1 fingers] * 13}] \
         [expr {[dict get $devices n4 fingers] * 4 == [dict get $devices n3 fingers] * 13}]
} -result {1 1}

test size-5.4 {the sizing file reads back through the sizing checks} -body {
    set path [file join $work sizing.tcl]
    set channel [open $path w]
    puts -nonewline $channel [::didas::size::sizing_text [dict get $design sizing] datasheet]
    close $channel
    set read [::didas::sizing::read $path]
    set misses {}
    foreach stage {refbuf_stage_vref refbuf_stage_vcm} {
        dict for {role device} [dict get $design sizing stages $stage devices] {
            foreach key {w l fingers} {
                if {[dict get $read stages $stage devices $role $key] != [dict get $device $key]} {
                    lappend misses "$stage $role $key"
                }
            }
        }
    }
    set misses
} -result {}

# The branches at 18 VREF sink units are 68 IBIAS units, which need
# 74.8 uA at the greatest IBIAS of 1.1 uA, within 94 % of the 80 uA row
# (75.2 uA); one unit more, 75.9 uA, passes it.
test size-5.5 {the current budget takes 18 VREF sink units and refuses 19} -body {
    set context [context]
    list [format %.1f [expr {1e6 * [dict get [::didas::size::currents $context {vref 18 vcm 6}] total]}]] \
         [format %.1f [expr {1e6 * [dict get [::didas::size::currents $context {vref 19 vcm 6}] total]}]] \
         [catch {::didas::size::design $context {vref_sink 18 vcm_sink 6 vref_comp 0 vcm_comp 0}}] \
         [catch {::didas::size::design $context {vref_sink 19 vcm_sink 6 vref_comp 0 vcm_comp 0}} message] \
         [string match "*binding constraint is supply_current*" $message]
} -result {74.8 75.9 0 1 1}

# The budget is taken at the greatest IBIAS: the same 68 units at the
# typical 1 uA would read 68.0 uA, and at the least 0.9 uA 61.2 uA.
test size-5.7 {the current budget follows the greatest IBIAS of the datasheet's range} -body {
    set context [context]
    set readings {}
    foreach current {1.0e-6 0.9e-6 1.1e-6} {
        dict set context ibias_max $current
        lappend readings [format %.1f [expr {1e6 * [dict get [::didas::size::currents $context {vref 18 vcm 6}] total]}]]
    }
    list [format %.2f [expr {1e6 * [dict get [context] ibias_min]}]] [format %.2f [expr {1e6 * [dict get [context] ibias_max]}]] $readings
} -result {0.90 1.10 {68.0 61.2 74.8}}

# 13 and 6 sink units make 63 IBIAS units: 69.3 uA in the budget at 1.1 uA,
# and 63.0 uA predicted for the proof's dc bench at the typical 1 uA.
test size-5.8 {the proof's supply prediction is taken at the typical IBIAS, the budget at the greatest} -body {
    set limits [file join $root signoff dual_refbuf.limits.toml]
    set predictions [::didas::size::predict [context] $design $limits {tt ff_hot}]
    list [format %.1f [expr {1e6 * [dict get $design current total]}]] \
         [format %.1f [expr {1e6 * [dict get $predictions supply tt]}]] \
         [format %.1f [expr {1e6 * [dict get $predictions supply ff_hot]}]]
} -result {69.3 63.0 63.0}

test size-5.6 {a VCM sink below the charge of a 1.0 V load over the window fails} -body {
    ::didas::size::design [context] {vref_sink 13 vcm_sink 1 vref_comp 0 vcm_comp 0}
} -returnCodes error -match glob -result {*cannot remove the charge*}

# ---------------------------------------------------------------- closure record

test size-7.1 {the committed closure record reads back} -body {
    lassign [::didas::size::read_record [file join $root didas sizing closure.tcl]] knobs log
    list [lsort [dict keys $knobs]] [string match "*closed at*" [lindex $log end]]
} -result {{vcm_comp vcm_sink vref_comp vref_sink} 1}

test size-7.2 {a record with a knob that is not a whole number fails} -body {
    set path [file join $work record.tcl]
    set channel [open $path w]
    puts $channel "knobs {vref_sink 13.5 vcm_sink 6 vref_comp 21 vcm_comp 25}\nlog {}"
    close $channel
    ::didas::size::read_record $path
} -returnCodes error -match glob -result {*not a whole number*}

test size-7.3 {a record without a knob fails} -body {
    set path [file join $work record.tcl]
    set channel [open $path w]
    puts $channel "knobs {vref_sink 13 vcm_sink 6 vref_comp 21}\nlog {}"
    close $channel
    ::didas::size::read_record $path
} -returnCodes error -match glob -result {*no knob 'vcm_comp'*}

# ---------------------------------------------------------------- bad datasheets

test size-6.1 {20 uA of supply names the binding constraint and writes nothing} -body {
    set path [variant supply_20 $datasheet {"          value: 80.0" "          value: 20.0"}]
    set target [file join $work supply_20.tcl]
    file delete -force $target
    lassign [didas_size $path [list -o $target]] status printed errors
    list $status [string match "*binding constraint is supply_current*" $errors] [file exists $target]
} -result {1 1 0}

test size-6.2 {a missing datasheet fails and writes nothing} -body {
    set target [file join $work missing.tcl]
    lassign [didas_size [file join $work missing.yaml] [list -o $target]] status printed errors
    list $status [expr {$errors ne ""}] [file exists $target]
} -result {1 1 0}

test size-6.3 {an unknown option fails with one line} -body {
    lassign [didas_size $datasheet {-nokit 1}] status printed errors
    list $status $errors
} -result {1 {didas size: unknown option '-nokit'}}

test size-6.4 {a missing table folder fails and writes nothing} -body {
    set target [file join $work no_tables.tcl]
    lassign [didas_size $datasheet [list -tables [file join $work none] -o $target]] status printed errors
    list $status [string match "*holds no table*" $errors] [file exists $target]
} -result {1 1 0}

# ---------------------------------------------------------------- record reading

test size-7.5 {a record with an unknown knob fails} -body {
    ::didas::size::read_record [record unknown {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26 vref_snk 13}]
} -returnCodes error -match glob -result {*unknown.tcl' has an unknown knob 'vref_snk'}

test size-7.6 {a record that gives a knob twice fails} -body {
    ::didas::size::read_record [record twice {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26 vref_sink 14}]
} -returnCodes error -match glob -result {*twice.tcl' gives the knob 'vref_sink' twice}

test size-7.7 {a knob with a leading zero fails, since Tcl would read it as octal} -body {
    ::didas::size::read_record [record octal {vref_sink 013 vcm_sink 6 vref_comp 21 vcm_comp 26}]
} -returnCodes error -match glob -result {*octal.tcl' gives vref_sink '013', not a whole number}

test size-7.8 {a negative MIM finger count fails} -body {
    ::didas::size::read_record [record negative {vref_sink 13 vcm_sink 6 vref_comp -1 vcm_comp 26}]
} -returnCodes error -match glob -result {*negative.tcl' gives vref_comp '-1', not a whole number}

test size-7.9 {a record without the closure's run count fails} -body {
    ::didas::size::read_record [record nocount {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26} \
                                    {seconds 800 workers 4 cores 8}]
} -returnCodes error -match glob -result {*nocount.tcl' has no closure figure 'runs'}

test size-7.10 {a garbled run count fails} -body {
    ::didas::size::read_record [record garbled {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26} \
                                    {runs 9x8 seconds 800 workers 4 cores 8}]
} -returnCodes error -match glob -result {*garbled.tcl' gives the closure figure runs '9x8', not a whole number of 1 or more}

test size-7.11 {a record without its closure figures fails} -body {
    set path [file join $work nofigures.tcl]
    set channel [open $path w]
    puts $channel "knobs {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26}\nlog {}"
    close $channel
    ::didas::size::read_record $path
} -returnCodes error -match glob -result {*nofigures.tcl' has no 'closure' with its run count}

# ---------------------------------------------------------------- options
# Every option and pair of options is refused before any output is
# written, with exit status 1 and one line.

set record [file join $root didas sizing closure.tcl]
set plain  [file join $work plain.txt]
set channel [open $plain w]
puts $channel plain
close $channel

proc refused {name arguments} {
    global datasheet
    foreach output {a.tcl b.txt c.tcl d.tcl} { file delete -force [file join $::work $name $output] }
    lassign [didas_size $datasheet $arguments] status printed errors
    list $status [lines $errors] $errors [outputs [lmap output {a.tcl b.txt c.tcl d.tcl} {file join $name $output}]]
}

proc targets {name} {
    global work
    file mkdir [file join $work $name]
    lmap option {-o -report -predictions -record} output {a.tcl b.txt c.tcl d.tcl} {
        list $option [file join $work $name $output]
    }
}

test size-8.1 {-record without -closure writes none of the outputs} -body {
    refused record [list -knobs $record {*}[concat {*}[targets record]]]
} -match glob -result {1 1 {didas size: -record '*d.tcl' needs -closure} {0 0 0 0}}

test size-8.2 {an output under a plain file stops the command before the others are written} -body {
    set options [concat {*}[lrange [targets plain] 0 1]]
    lappend options -predictions [file join $plain c.tcl] -knobs $record
    refused plain $options
} -match glob -result {1 1 {didas size: -predictions '*plain.txt/c.tcl' cannot be written, because '*plain.txt' is not a writable folder} {0 0 0 0}}

test size-8.3 {-closure and -knobs together fail before any work} -body {
    refused both [list -knobs $record -closure [file join $work both runs] {*}[concat {*}[lrange [targets both] 0 1]]]
} -match glob -result {1 1 {didas size: -closure '*runs' and -knobs '*closure.tcl' exclude each other} {0 0 0 0}}

test size-8.4 {an option given twice fails} -body {
    lassign [targets twice] first second
    refused twice [list -knobs $record -o [lindex $first 1] -o [lindex $second 1]]
} -match glob -result {1 1 {didas size: -o is given twice, as '*a.tcl' and '*b.txt'} {0 0 0 0}}

test size-8.5 {two outputs on one file fail} -body {
    lassign [targets same] first
    refused same [list -knobs $record -o [lindex $first 1] -report [lindex $first 1]]
} -match glob -result {1 1 {didas size: -report '*a.tcl' is also -o} {0 0 0 0}}

test size-8.6 {an output on the datasheet fails} -body {
    refused sheet [list -knobs $record -report $datasheet]
} -match glob -result {1 1 {didas size: -report '*dual_refbuf.yaml' is also the datasheet} {0 0 0 0}}

test size-8.7 {a -closure folder that is a plain file fails} -body {
    refused folder [list -closure $plain -j 1]
} -match glob -result {1 1 {didas size: -closure '*plain.txt' is a file, not a folder} {0 0 0 0}}

test size-8.15 {a -closure folder that holds other files fails and leaves them} -setup {
    file mkdir [file join $work foreign xschem]
    set kept [file join $work foreign keep.txt]
    set channel [open $kept w]; puts $channel kept; close $channel
} -body {
    list {*}[refused foreign [list -closure [file join $work foreign] -j 1]] \
        [file exists $kept] [file isdirectory [file join $work foreign xschem]]
} -match glob -result {1 1 {didas size: -closure '*foreign' holds 'keep.txt', which is not a folder of a closure run} {0 0 0 0} 1 1}

foreach {number workers} {8 0 9 abc 10 -1 11 1.5} {
    test size-8.$number "-j $workers with -knobs fails and writes nothing" -body {
        refused j$number [list -knobs $record -j $workers {*}[concat {*}[lrange [targets j$number] 0 2]]]
    } -result [list 1 1 "didas size: -j is '$workers', not a whole number of 1 or more" {0 0 0 0}]
}

test size-8.12 {-j 1 with -knobs sizes and writes every output} -body {
    lassign [didas_size $datasheet [list -knobs $record -j 1 {*}[concat {*}[lrange [targets one] 0 2]]]] status
    list $status [outputs {one/a.tcl one/b.txt one/c.tcl}] [glob -nocomplain -directory [file join $work one] *.partial]
} -result {0 {1 1 1} {}}

# Both usage strings name every option that didas size takes.
test size-8.13 {the usage of didas and of didas size name every option} -body {
    set missing {}
    foreach arguments {{} size} {
        catch {exec [info nameofexecutable] [file join $root bin didas] {*}$arguments} text
        foreach option {-tables -pelgrom -o -report -predictions -closure -record -knobs -j} {
            if {![regexp "didas size DATASHEET.*\\?$option " $text]} { lappend missing "'$arguments' $option" }
        }
    }
    set missing
} -result {}

test size-8.14 {didas size without its datasheet prints the usage in one line and exits 1} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin didas] size} text options]
    list [lindex [dict get $options -errorcode] 2] [lines $text] [string match "usage: didas size DATASHEET *" $text]
} -result {1 1 1}

# ---------------------------------------------------------------- knob ranges
# At the datasheet: the VCM sink from 2 units (1.28 uA of slew current) to
# the 20 that the 68 uA budget leaves beside 4 VREF units, the VREF sink
# from 4 units (rule vref_sink_least) to the 18 left beside 6 VCM units, and
# the MIM fingers at G from 0 to 64 (rule comp_most).  Each bound is met
# and then passed by one.

set knob_context [context]
foreach {number changes result} {
    1  {vref_sink 4}                inside
    2  {vref_sink 3}                {vref_sink 3, below the least of 4 units (rule vref_sink_least)}
    3  {vref_sink 18}               inside
    4  {vref_sink 19}               {vref_sink 19, above the 18 units that the supply_current budget leaves beside 6 VCM sink units}
    5  {vcm_sink 2}                 inside
    6  {vcm_sink 1}                 {vcm_sink 1, below the 2 units that remove the charge of a 1.0 V load within the window}
    7  {vref_sink 4 vcm_sink 20}    inside
    8  {vref_sink 4 vcm_sink 21}    {vcm_sink 21, above the 20 units that the supply_current budget leaves beside 4 VREF sink units (rule vref_sink_least)}
    9  {vref_comp 0 vcm_comp 0}     inside
    10 {vref_comp 64 vcm_comp 64}   inside
    11 {vref_comp 65}               {vref_comp 65, above the most of 64 MIM fingers (rule comp_most)}
    12 {vcm_comp 65}                {vcm_comp 65, above the most of 64 MIM fingers (rule comp_most)}
    13 {vref_sink 0}                {vref_sink 0, below the least of 4 units (rule vref_sink_least)}
    14 {vcm_sink 0}                 {vcm_sink 0, below the 2 units that remove the charge of a 1.0 V load within the window}
} {
    test size-9.$number "knobs $changes against their ranges" -body {
        set knobs [dict merge {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26} $changes]
        if {[catch {::didas::size::check_knobs $knob_context $knobs "the record 'r.tcl'"} message]} {
            return $message
        }
        return inside
    } -result [expr {$result eq "inside" ? "inside" : "size: the record 'r.tcl' gives $result"}]
}

test size-9.15 {the design takes the knobs at every bound that the ranges give} -body {
    set failed {}
    foreach changes {{vref_sink 4} {vref_sink 18} {vcm_sink 2} {vref_sink 4 vcm_sink 20} {vref_comp 64 vcm_comp 64}} {
        set knobs [dict merge {vref_sink 13 vcm_sink 6 vref_comp 21 vcm_comp 26} $changes]
        if {[catch {::didas::size::design $knob_context $knobs} message]} { lappend failed "$changes: $message" }
    }
    set failed
} -result {}

foreach {number knobs result} {
    16 {vref_sink 0 vcm_sink 6 vref_comp 21 vcm_comp 26}  {vref_sink 0, below the least of 4 units*}
    17 {vref_sink 3 vcm_sink 6 vref_comp 21 vcm_comp 26}  {vref_sink 3, below the least of 4 units*}
    18 {vref_sink 19 vcm_sink 6 vref_comp 21 vcm_comp 26} {vref_sink 19, above the 18 units*}
} {
    test size-9.$number "didas size at a record with [lrange $knobs 0 1] exits 1 with one line and writes nothing" -body {
        set path [record knobs$number $knobs]
        lassign [didas_size $datasheet [list -knobs $path -o [file join $work sizing$number.tcl]]] status printed errors
        list $status [lines $errors] $errors [outputs sizing$number.tcl]
    } -match glob -result [list 1 1 "size: the closure record '*knobs$number.tcl' gives $result" 0]
}

# ---------------------------------------------------------------- run count
# A stand-in ngspice prints both peaks of the ota bench; simulate counts
# one run a corner as it starts them.

set standin [file join $work standin]
file mkdir $standin
set channel [open [file join $standin ngspice] w]
puts $channel "#!/bin/sh\necho 'vref_peak_db = 0.5'\necho 'vcm_peak_db = 0.4'"
close $channel
file attributes [file join $standin ngspice] -permissions 0755

test size-10.1 {simulate counts one ngspice run a corner as it starts them} -body {
    set before $::didas::size::runs
    set saved $::env(PATH)
    set ::env(PATH) $standin:$saved
    set status [catch {::didas::size::simulate [dict get $design sizing] [file join $work simulate] ota \
                           {tt ss_hot ff_cold} 2} message]
    set ::env(PATH) $saved
    list $status [expr {$::didas::size::runs - $before}] [dict keys $message]
} -result {0 3 {tt ss_hot ff_cold}}

# A second stand-in echoes the IBIAS that the deck sets as both peaks, so
# the figures of each end of the range show which current reached the deck.

set echoing [file join $work echoing]
file mkdir $echoing
set channel [open [file join $echoing ngspice] w]
puts $channel {#!/bin/sh
value=$(sed -n 's/^\.param ibias=//p' "$2")
echo "vref_peak_db = $value"
echo "vcm_peak_db = $value"}
close $channel
file attributes [file join $echoing ngspice] -permissions 0755

test size-10.3 {at_currents runs the bench at each IBIAS and keys its figures by corner and current} -body {
    set saved $::env(PATH)
    set ::env(PATH) $echoing:$saved
    set status [catch {::didas::size::at_currents [dict get $design sizing] [file join $work at_currents] ota \
                           {tt ss_hot} 2 {0.9e-6 1.1e-6}} message]
    set ::env(PATH) $saved
    list $status [dict keys $message] [dict get $message {ss_hot at 0.90 uA} vref_peak_db] \
         [dict get $message {tt at 1.10 uA} vcm_peak_db]
} -result {0 {{tt at 0.90 uA} {ss_hot at 0.90 uA} {tt at 1.10 uA} {ss_hot at 1.10 uA}} 0.9e-6 1.1e-6}

# The committed closure ran the ota bench at nine corners and both ends of
# the IBIAS range for each of its five passes (one growth of C_G, whose two
# peaks lines come from one sweep, and four designs), the settle bench at
# nine corners and the least IBIAS for each of the four designs, the psrr
# bench at nine corners and both ends, and the dc bench at nine corners and
# the greatest IBIAS: 90 + 36 + 18 + 9 = 153.
test size-10.2 {the committed record gives the closure's own run count} -body {
    lassign [::didas::size::read_record $record] knobs log figures
    dict get $figures runs
} -result 153

# ---------------------------------------------------------------- unfinished tables

test size-11.1 {a table folder with only partial tables fails in one line that names it} -body {
    set folder [file join $work partial_tables]
    file mkdir $folder
    foreach name {nfet_g5v0d10v5_tt_27.table.partial pfet_g5v0d10v5_tt_27.table.partial} {
        close [open [file join $folder $name] w]
    }
    lassign [didas_size $datasheet [list -tables $folder -knobs $record -o [file join $work partial.tcl]]] \
        status printed errors
    list $status [lines $errors] $errors [outputs partial.tcl]
} -match glob -result {1 1 {tables: folder '*partial_tables' holds no table, only 2 partial tables of a didas tables step that did not pass its checks} 0}

# ---------------------------------------------------------------- decoupling
# One 30 um finger reads 2 fF/um2 x 30.15 um x 30.15 um = 1.818045 pF at
# tt, so 55 fingers give 99.99 pF and 56 the least past 100 pF.

set finger 1.818045e-12

proc decoupling_at {capacitance} {
    set context [context]
    dict set context budget decoupling $capacitance
    ::didas::size::decoupling $context
}

test size-13.1 {100 pF takes 56 fingers of 30 x 30 um on each output} -body {
    set arrays [decoupling_at 100e-12]
    list [dict keys $arrays] [dict get $arrays vref_out] [dict get $arrays vcm]
} -result {{vref_out vcm} {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56} {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}}

test size-13.2 {exactly 55 fingers' capacitance takes 55, and just past it 56} -body {
    list [dict get [decoupling_at [expr {55 * $finger}]] vref_out fingers] \
         [dict get [decoupling_at [expr {55 * $finger * (1 + 1e-6)}]] vref_out fingers] \
         [dict get [decoupling_at [expr {54 * $finger * (1 + 1e-6)}]] vref_out fingers]
} -result {55 56 55}

test size-13.3 {a 55-finger array of 99.99 pF is refused against 100 pF} -body {
    set array {model cap_mim_m3_1 w 30.0 l 30.0 fingers 55}
    ::didas::size::check_decoupling [context] [dict create vref_out {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56} vcm $array]
} -returnCodes error -result {size: the decoupling array 'vcm' of 55 fingers gives 99.99 pF at tt, below the 100.00 pF of condition 'decoupling'}

test size-13.4 {the short array is refused in either order, and 56 fingers pass} -body {
    set short {model cap_mim_m3_1 w 30.0 l 30.0 fingers 55}
    set full  {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}
    list [catch {::didas::size::check_decoupling [context] [dict create vref_out $short vcm $full]} message] $message \
         [catch {::didas::size::check_decoupling [context] [dict create vref_out $full vcm $full]}]
} -result {1 {size: the decoupling array 'vref_out' of 55 fingers gives 99.99 pF at tt, below the 100.00 pF of condition 'decoupling'} 0}

test size-13.5 {a finger reads the kit's area rule at tt, cap-high and cap-low} -body {
    set array {model cap_mim_m3_1 w 30.0 l 30.0 fingers 1}
    lmap {density edge} {2.0e-15 0.15 2.23e-15 0.245 1.78e-15 0.055} {
        format %.3f [expr {1e12 * [::didas::size::array_capacitance $array $density $edge]}]
    }
} -result {1.818 2.040 1.608}

# The report's cap-high and cap-low densities and edges are typed from the
# kit's parameter files.  A second simulation reads one finger in ngspice at
# tt, at ss_hot (cap-high) and at ff_hot (cap-low) from its current at
# 1 MHz, i = 2 pi f C v, and must agree within 0.1 %.

proc finger_in_ngspice {corner} {
    global root work
    set folder [file join $work mim $corner]
    file mkdir $folder
    set header [::didas::bench::header [file join $root signoff dual_refbuf.limits.toml] $corner]
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel "* one MIM finger\n[dict get $header text]\nVAC TOP 0 DC 0 AC 1\n"
    puts $channel "XC TOP 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30\n.control\nset num_threads=1\nac lin 1 1meg 1meg"
    puts $channel "let c = mag(i(vac)) / (2 * pi * 1e6)\necho \"c = \$&c\"\n.endc\n.end"
    close $channel
    dict get [::didas::measure::parse [::didas::measure::ngspice $deck $folder] {c}] c
}

test size-13.8 {the report's finger agrees with ngspice at tt, cap-high and cap-low within 0.1 %} -body {
    set array {model cap_mim_m3_1 w 30.0 l 30.0 fingers 1}
    set rules $::didas::size::rules
    set expected [list [::didas::size::array_capacitance $array [dict get $rules mim_density] [dict get $rules mim_edge]]]
    foreach name {cap-high cap-low} {
        set corner [dict get $::didas::size::mim_corners $name]
        lappend expected [::didas::size::array_capacitance $array [dict get $corner density] [dict get $corner edge]]
    }
    lmap corner {tt ss_hot ff_hot} value $expected {
        expr {abs([finger_in_ngspice $corner] / $value - 1) < 1e-3}
    }
} -result {1 1 1}

test size-13.6 {the sizing file of didas size holds both arrays, which read back} -body {
    set path [file join $work decoupling.tcl]
    set channel [open $path w]
    puts -nonewline $channel [::didas::size::sizing_text [dict get $design sizing] datasheet]
    close $channel
    set decoupling [dict get [::didas::sizing::read $path] decoupling]
    list [dict keys $decoupling] [dict get $decoupling vref_out] [dict get $decoupling vcm]
} -result {{vref_out vcm} {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56} {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}}

test size-13.7 {the report gives each array at tt, cap-high and cap-low} -body {
    lassign [didas_size $datasheet [list -knobs $record -report [file join $work report.txt]]] status printed
    list $status [regexp -all -line {^  (VREF_OUT|VCM) +56 x 30.0 x 30.0 um +101.81 +114.24 +90.04$} $printed]
} -result {0 2}
# ---------------------------------------------------------------- gate line filter
# Hand resistance of the 0.35 um segment from the card: the body is
# narrowed to 0.35 - 0.056 - 0.0672 x (0.69 - 0.35) = 0.2712 um, so 19.40 um
# give 2000 x (19.40 - 0.0592) / 0.2712 = 142,656 ohm and the two heads
# 2 x 188.2 / (0.2712 + 1.41) = 224 ohm, 142,880 ohm a segment and
# 7 x 142,880 = 1.0002 Mohm.  Sheet resistance times L / W alone would give
# 7 x 2000 x 19.40 / 0.35 = 0.776 Mohm.

test size-14.1 {both stages have a filter of 7 segments of 0.35 x 19.40 um} -body {
    set stages [dict get $design sizing stages]
    list [dict get $stages refbuf_stage_vref devices filter] \
         [dict get $stages refbuf_stage_vcm devices filter]
} -result {{model res_xhigh_po_0p35 w 0.35 l 19.40 fingers 7} {model res_xhigh_po_0p35 w 0.35 l 19.40 fingers 7}}

test size-14.2 {the filter resistance from the card lies within 2 % of 1 Mohm and of the hand figure} -body {
    set context [context]
    set filter [dict get $design sizing stages refbuf_stage_vcm devices filter]
    set total [expr {[dict get $filter fingers] \
                         * [::didas::resistor::segment [dict get $context resistor] 0.35 [dict get $filter l]]}]
    list [expr {abs($total / 1e6 - 1) < 0.02}] [expr {abs($total / 1.0002e6 - 1) < 1e-3}]
} -result {1 1}

# 7 segments of 142,857 ohm need 19.397 um, which rounds up to 19.40 um.
test size-14.3 {a segment limit of 19.40 um gives 7 segments and one of 19.39 um gives 8} -body {
    set context [context]
    set rules $::didas::size::rules
    set result {}
    foreach most {19.40 19.39} {
        dict set ::didas::size::rules segment_most $most
        lappend result [dict get [::didas::size::filter $context] fingers]
    }
    set ::didas::size::rules $rules
    set result
} -result {7 8}

test size-14.4 {a segment limit that leaves no body fails} -body {
    set rules $::didas::size::rules
    dict set ::didas::size::rules segment_most 0.05
    set status [catch {::didas::size::filter [context]} message]
    set ::didas::size::rules $rules
    list $status $message
} -result {1 {size: a filter segment of 0.05 um (rule segment_most) has no body}}

# The pole by hand: 1 / (2 pi R C) with C the cgg of the sink operating
# point times the width of every N3 and N4 finger.
test size-14.5 {the filter pole is the hand figure and lies below half of 200 kHz} -body {
    set context [context]
    set part [dict get $design parts vcm]
    set devices [dict get $part devices]
    set figures [::didas::size::filter_pole $context $part]
    set width [expr {[dict get $devices n3 w] * ([dict get $devices n3 fingers] + [dict get $devices n4 fingers])}]
    set capacitance [expr {[dict get [dict get $part operating] sink cgg_w] * $width}]
    set pole [expr {1.0 / (2 * acos(-1) * [dict get $figures resistance] * $capacitance)}]
    list [expr {abs([dict get $figures pole] / $pole - 1) < 1e-9}] [expr {[dict get $figures pole] < 100e3}] \
         [expr {[dict get $figures capacitance] > 1e-12 && [dict get $figures capacitance] < 10e-12}]
} -result {1 1 1}

# ---------------------------------------------------------------- sink search
# Worst residuals in mV against a target of 0.3488 mV.  The residual is not
# monotonic in the sink current: many units ring at sf_hot and fs_hot.

set target 0.3488

test size-15.1 {a first count that passes steps down by a quarter} -body {
    ::didas::size::search {18 0.2535} $target 4
} -result {next 14}

test size-15.2 {while nothing passes the count rises by 15 % from the most tried} -body {
    list [::didas::size::search {18 0.5} $target 4] [::didas::size::search {21 0.4 18 0.5} $target 4] \
         [::didas::size::search {18 0.5 21 0.4} $target 4]
} -result {{next 21} {next 25} {next 25}}

test size-15.3 {the least passing count closes once one unit fewer fails, in either order} -body {
    list [::didas::size::search {18 0.2535 14 0.4908 16 0.15 15 0.3596} $target 4] \
         [::didas::size::search {15 0.3596 16 0.15 14 0.4908 18 0.2535} $target 4]
} -result {{close 16} {close 16}}

test size-15.4 {a failing count above the least passing one does not stop the search} -body {
    list [::didas::size::search {18 0.5 14 0.2 11 0.9} $target 4] \
         [::didas::size::search {11 0.9 14 0.2 18 0.5 12 0.4 13 0.3} $target 4]
} -result {{next 12} {close 13}}

test size-15.5 {a residual at the target passes and one just past it fails} -body {
    list [::didas::size::search {13 0.3488 12 0.34881} $target 4] \
         [::didas::size::search {13 0.34881 14 0.3488} $target 4]
} -result {{close 13} {close 14}}

test size-15.6 {the least allowed count closes when it passes} -body {
    list [::didas::size::search {4 0.3 6 0.2} $target 4] [::didas::size::search {5 0.3} $target 4]
} -result {{close 4} {next 4}}

test size-15.7 {a garbled residual or count fails} -body {
    list [catch {::didas::size::search {18 abc} $target 4} one] $one \
         [catch {::didas::size::search {1.5 0.2} $target 4} two] $two
} -result {1 {size: the sink search holds 'abc' mV at '18' units, not a whole count and a number} 1 {size: the sink search holds '0.2' mV at '1.5' units, not a whole count and a number}}

cleanupTests
