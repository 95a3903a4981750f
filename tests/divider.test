# =============================================================================
# divider.test  Divider row, its sizing checks and the extracted core
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set sizing_file [file join $root build didas sizing dual_refbuf.tcl]
set sizing      [::didas::sizing::read $sizing_file]
set limits      [file join $root signoff dual_refbuf.limits.toml]
set work        [file join $root build tests divider]
set segments    [dict get $sizing core divider segments]
set load        [dict get $sizing core divider load]
set middle      [expr {(2 + $load + 2 * $segments - 1) / 2.0}]
set combined    [file join $::env(PDK_ROOT) sky130A libs.tech combined]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- row
# Centroid of a role's slots, in slot positions.

proc centroid {row role} {
    set sum 0.0
    set count 0
    set position 0
    foreach slot $row {
        if {[lindex $slot 0] eq $role} {
            set sum [expr {$sum + $position}]
            incr count
        }
        incr position
    }
    expr {$sum / $count}
}

proc roles {row} {
    lmap slot $row { lindex $slot 0 }
}

test divider-1.1 {a small row, dummies outside, the load inside them, the halves as a palindrome} -body {
    roles [::didas::core::divider_row {segments 4 load 2 dummies 1}]
} -result {dummy load upper lower upper lower lower upper lower upper load dummy}

test divider-1.2 {the sized row holds every segment once, with one centroid for all roles} -body {
    set row [::didas::core::divider_row [dict get $sizing core divider]]
    set counts {}
    foreach role [roles $row] { dict incr counts $role }
    list $counts [centroid $row upper] [centroid $row lower] [centroid $row load] [centroid $row dummy] \
         [expr {[roles $row] eq [lreverse [roles $row]]}]
} -result [list [list dummy 2 load $load upper $segments lower $segments] $middle $middle $middle $middle 1]

test divider-1.3 {each chain runs from its high net to its low net through its own nets} -body {
    set divider [dict get $sizing core divider]
    list [::didas::core::segment_terminals $divider upper 1] [::didas::core::segment_terminals $divider upper $segments] \
         [::didas::core::segment_terminals $divider lower 1] [::didas::core::segment_terminals $divider lower $segments] \
         [::didas::core::segment_terminals $divider load $load] [::didas::core::segment_terminals $divider dummy 2]
} -result [list {TOP UPPER_1 VSS} [list UPPER_[expr {$segments - 1}] MID VSS] {MID LOWER_1 VSS} \
               [list LOWER_[expr {$segments - 1}] VSS VSS] [list LOAD_[expr {$load - 1}] VSS VSS] {VSS VSS VSS}]

# ---------------------------------------------------------------- sizing checks

proc with_divider {key value} {
    set copy $::sizing
    dict set copy core divider $key $value
    ::didas::sizing::check $copy
}

test divider-2.1 {an odd count of segments a half fails} -body {
    with_divider segments 35
} -returnCodes error -match glob -result {*odd count of 35 segments*}

test divider-2.2 {two segments a half pass the count check, and then fail the matching load} -body {
    with_divider segments 2
} -returnCodes error -match glob -result "*matching load of $load segments is not 2 x 2 / k*"

test divider-2.3 {no dummies fail} -body {
    with_divider dummies 0
} -returnCodes error -match glob -result {*needs at least 1 at each end*}

test divider-2.4 {a missing dummies key fails} -body {
    set copy $sizing
    dict unset copy core divider dummies
    ::didas::sizing::check $copy
} -returnCodes error -match glob -result {*divider has no 'dummies'*}

test divider-2.5 {a zero segment length fails} -body {
    with_divider l 0
} -returnCodes error -match glob -result {*segment length 0 is below the kit minimum 0.5*}

test divider-2.6 {a length just under the kit minimum fails, and one at it passes} -body {
    list [catch {with_divider l 0.49}] [catch {with_divider l 0.5}]
} -result {1 0}

test divider-2.7 {a segment length that is not a number fails} -body {
    with_divider l long
} -returnCodes error -match glob -result {*segment length 'long' is not a number*}

test divider-2.8 {a matching load one segment off fails either way} -body {
    list [catch {with_divider load [expr {$load - 1}]} first] [catch {with_divider load [expr {$load + 1}]} second] \
         [string match "*not 2 x $segments / k*" $first] [string match "*not 2 x $segments / k*" $second]
} -result {1 1 1 1}

test divider-2.9 {a width that is not the model's fails} -body {
    with_divider w 0.35
} -returnCodes error -match glob -result {*width '0.35' is not the width 0.69*}

# ---------------------------------------------------------------- extracted core
# The core is extracted by signoff, then run at a corner of the limits file.
# Without the divider, its resistors are dropped from a copy of the netlist
# and MID is held at 0.5 V; with the temperature term, the body length of
# every segment is scaled by the card's factor, since ngspice drops it.

set extracted [file join $work extracted]
set status [catch {
    exec sh -c {cd "$1" && exec signoff extract signoff/dual_refbuf.toml dual_refbuf_core --to "$2"} \
        sh $root $extracted
} message]
set netlist [file join $extracted dual_refbuf_core.spice]

# The netlist is flat, so the divider's segments are told from those of the
# VCM stage's gate line filter by their model.
set divider_model sky130_fd_pr__[dict get $sizing core divider model]
dict for {stage body} [dict get $sizing stages] {
    if {[dict exists $body devices filter] && "sky130_fd_pr__[dict get $body devices filter model]" eq $divider_model} {
        error "the filter of $stage has the divider's model $divider_model, so the segments cannot be told apart"
    }
}

test divider-3.1 {signoff extract writes the core, with every divider segment} -body {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    list $status [regexp -all -line {sky130_fd_pr__res_xhigh_po_0p69} $text]
} -result [list 0 [expr {2 * $segments + $load + 2}]]

# A copy of the netlist with each divider segment passed through a command.
proc variant {name command} {
    global netlist work divider_model
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    foreach line $lines {
        if {[string match -nocase "* $divider_model *" $line]} {
            set line [{*}$command $line]
            if {$line eq ""} { continue }
        }
        lappend result $line
    }
    set path [file join $work $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [join $result \n]
    close $channel
    return $path
}

proc drop {line} {
    return ""
}

proc scale {factor line} {
    if {![regexp -nocase {l=(\S+)} $line -> length]} {
        error "no length in '$line'"
    }
    regsub -nocase {l=\S+} $line "l=[format %.4f [expr {0.0592 + ($length - 0.0592) * $factor}]]"
}

proc run {name corner path {mid ""} {settle 1m}} {
    global root work combined limits
    set fields [::didas::measure::corner $limits $corner]
    set res [expr {[dict exists $fields res] ? [dict get $fields res] : "nom"}]
    set cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : "nom"}]
    set rescap [dict get {nom res_typical__cap_typical high res_high__cap_high low res_low__cap_low} $res]
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $root tests cases divider_offset.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list @COMBINED@ $combined @PROCESS@ [dict get $fields process] @RES@ $res \
        @CAP@ $cap @RESCAP@ $rescap @NETLIST@ $path @TEMP@ [dict get $fields temp] \
        @VDD@ [dict get $fields vdd] @MID@ $mid] $text]
    set text [string map [list "optran 0 0 0 1u 1m 0" "optran 0 0 0 1u $settle 0"] $text]
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    ::didas::measure::parse [::didas::measure::ngspice $deck $folder] {vref_offset_mv vcm_error_mv ratio}
}

test divider-3.2 {the divider ratio at tt equals the half of the segment count within 0.1 %} -body {
    set ratio [dict get [run ratio_tt tt $netlist] ratio]
    puts "divider ratio at tt: [format %.6f $ratio]"
    ::didas::measure::within $ratio 0.5 [expr {0.001 * 0.5}]
} -result 1

# Third review, finding 1: with the matching load, the divider current no
# longer moves VREF_OUT, whatever the resistor corner and temperature.
foreach corner {ff_hot ss_cold} {
    test divider-3.3-$corner "VREF_OUT - VREF_IN at $corner with and without the divider within 0.1 mV" -body {
        set fields [::didas::measure::corner $limits $corner]
        set res [expr {[dict exists $fields res] ? [dict get $fields res] : "nom"}]
        set factor [::didas::resistor::factor [::didas::resistor::card $res] [dict get $fields temp]]
        set scaled [variant scaled_$corner [list scale $factor]]
        set bare [variant bare_$corner drop]
        set with [dict get [run with_$corner $corner $scaled] vref_offset_mv]
        set without [dict get [run without_$corner $corner $bare "VMID X1.MID 0 0.5"] vref_offset_mv]
        puts [format "%s: factor %.4f, VREF_OUT - VREF_IN %.4f mV with the divider, %.4f mV without" \
                  $corner $factor $with $without]
        set channel [open $scaled r]
        set lengths {}
        foreach line [split [read $channel] \n] {
            if {[string match -nocase "* $divider_model *" $line]} {
                lappend lengths [regexp -inline -nocase {l=[0-9.]+} $line]
            }
        }
        set lengths [lsort -unique $lengths]
        close $channel
        list [::didas::measure::within $with $without 0.1] $lengths
    } -result [list 1 [list [format "l=%.4f" [expr {0.0592 + ([dict get $sizing core divider l] - 0.0592) * [::didas::resistor::factor \
        [::didas::resistor::card [expr {$corner eq "ff_hot" ? "low" : "high"}]] [expr {$corner eq "ff_hot" ? 125 : -40}]]}]]]]
}

# ---------------------------------------------------------------- divider current
# At every corner: N1's current in the schematic core, and the divider
# current from V1 over the segments in series, each segment simulated alone
# as ngspice gives it (at 27 C) and moved to the corner's temperature by the
# card.  The table goes into the datasheet.

proc current_jobs {} {
    global root work combined limits sizing
    set divider [dict get $sizing core divider]
    set fingers [dict get $sizing stages refbuf_stage_vref devices n1 fingers]
    set terms {}
    for {set i 1} {$i <= $fingers} {incr i} {
        lappend terms "@m.x1.xvref.xn1_$i.msky130_fd_pr__nfet_g5v0d10v5\[id\]"
    }
    set jobs {}
    set corners {}
    set channel [open [file join $root tests cases divider_current.sp] r]
    set template [read $channel]
    close $channel
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot} {
        set fields [::didas::measure::corner $limits $corner]
        set res [expr {[dict exists $fields res] ? [dict get $fields res] : "nom"}]
        set cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : "nom"}]
        set rescap [dict get {nom res_typical__cap_typical high res_high__cap_high low res_low__cap_low} $res]
        set folder [file join $work current $corner]
        file mkdir $folder
        set deck [file join $folder deck.sp]
        set channel [open $deck w]
        puts -nonewline $channel [string map [list @COMBINED@ $combined @PROCESS@ [dict get $fields process] \
            @RES@ $res @CAP@ $cap @RESCAP@ $rescap @XSCHEM@ [file join $root build xschem] \
            @TEMP@ [dict get $fields temp] @VDD@ [dict get $fields vdd] @LENGTH@ [dict get $divider l] \
            @N1@ [join $terms " + "]] $template]
        close $channel
        lappend jobs [dict create deck $deck folder $folder]
        lappend corners [list $corner $res [dict get $fields temp]]
    }
    return [list $jobs $corners]
}

test divider-4.1 {the divider current at every corner, against N1's} -body {
    lassign [current_jobs] jobs corners
    set segments [expr {2 * [dict get $sizing core divider segments]}]
    set outputs [::didas::pool::run $jobs [::didas::pool::cores]]
    set rows {}
    foreach output $outputs corner $corners {
        lassign $corner name res temperature
        set figures [::didas::measure::parse $output {n1_ua segment_kohm v1}]
        set factor [::didas::resistor::factor [::didas::resistor::card $res] $temperature]
        set total [expr {$segments * [dict get $figures segment_kohm] / 1e3}]
        set flat [expr {1e3 * [dict get $figures v1] / $total}]
        set card [expr {$flat / $factor}]
        puts [format "%-8s res %-4s %4d C  N1 %.3f uA  divider %.2f Mohm, %.2f nA flat; %.2f Mohm, %.2f nA (%.2f %% of N1) by the card" \
                  $name $res $temperature [dict get $figures n1_ua] $total $flat [expr {$total * $factor}] $card \
                  [expr {100.0 * $card / (1e3 * [dict get $figures n1_ua])}]]
        lappend rows [expr {[dict get $figures n1_ua] > 1.0 && $card > 10.0 && $card < 100.0}]
    }
    lsort -unique $rows
} -result 1

# ---------------------------------------------------------------- operating point
# The benches fall back to a pseudo-transient of 1 ms when their operating
# point leaves an output off its level; one of 3 ms must give the same
# offsets within 0.02 mV on the extracted core, at tt and at ss_cold, where
# the divider is slowest.

foreach corner {tt ss_cold} {
    test divider-5.1-$corner "the 1 ms operating point at $corner against one of 3 ms" -body {
        set short [run settle_short_$corner $corner $netlist "" 1m]
        set long  [run settle_long_$corner $corner $netlist "" 3m]
        puts [format "%s: VREF_OUT - VREF_IN %.4f against %.4f mV, VCM - VREF_OUT/2 %.4f against %.4f mV" $corner \
                  [dict get $short vref_offset_mv] [dict get $long vref_offset_mv] \
                  [dict get $short vcm_error_mv] [dict get $long vcm_error_mv]]
        list [::didas::measure::within [dict get $short vref_offset_mv] [dict get $long vref_offset_mv] 0.02] \
             [::didas::measure::within [dict get $short vcm_error_mv] [dict get $long vcm_error_mv] 0.02]
    } -result {1 1}
}

cleanupTests

