# =============================================================================
# core_layout.test  Tests of the divider, bias, core and top cell generators
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set sizing    [file join $root build didas sizing dual_refbuf.tcl]
set work      [file join $root build tests core_layout]
set magicrc   [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers
# Runs a generator in its own folder, with REFBUF_LIBRARY set to the folder
# good where the children are written, unless settings name another.
# Returns the exit status, whether a GDS was written and the last line
# printed.

proc generate {name script cell source {settings {}}} {
    global root work magicrc
    set folder [file join $work $name]
    file mkdir $folder
    set gds [file join $folder $cell.gds]
    set log [file join $folder magic.log]
    set status 0
    set environment [concat [list REFBUF_SIZING=$source REFBUF_GDS=$gds \
        REFBUF_LIBRARY=[file join $work good]] $settings]
    if {[catch {
        exec sh -c {cd "$1" && shift && exec env "$@" < /dev/null > magic.log 2>&1} sh $folder \
            {*}$environment magic -dnull -noconsole -rcfile $magicrc [file join $root layout $script]
    } message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set channel [open $log r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [list $status [file exists $gds] [lindex $lines end]]
}

# Writes an edited copy of the real sizing (variable sizing inside edit).
proc variant {name edit} {
    global work
    set sizing [::didas::sizing::read $::sizing]
    eval $edit
    set path [file join $work $name.tcl]
    set channel [open $path w]
    puts $channel $sizing
    close $channel
    return $path
}

# Centre x in um of every instance in a .mag file: name -> x
proc instance_centres {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set name ""
    foreach line $lines {
        if {[regexp {^use \S+\s+(\S+)} $line -> name]} { continue }
        if {[regexp {^transform (\S+) \S+ (\S+)} $line -> a c]} { set turn $a; set shift $c }
        if {$name ne "" && [regexp {^box (\S+) \S+ (\S+)} $line -> x0 x1]} {
            dict set result $name [expr {($shift + $turn * ($x0 + $x1) / 2.0) / 200.0}]
            set name ""
        }
    }
    return $result
}

proc centroid {centres pattern} {
    set xs [dict values [dict filter $centres key $pattern]]
    return [list [llength $xs] [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
}

# ---------------------------------------------------------------- good input

test core-layout-1.1 {the divider is drawn and written as GDS} -body {
    lrange [generate good refbuf_divider.tcl refbuf_divider $sizing] 0 1
} -result {0 1}

test core-layout-1.2 {the bias branch is drawn and written as GDS} -body {
    lrange [generate good refbuf_bias.tcl refbuf_bias $sizing] 0 1
} -result {0 1}

test core-layout-1.3 {the core is drawn from the GDS of its children} -body {
    foreach stage [dict keys [dict get [::didas::sizing::read $sizing] stages]] {
        generate good refbuf_stage.tcl $stage $sizing [list REFBUF_STAGE=$stage]
    }
    lrange [generate core dual_refbuf_core.tcl dual_refbuf_core $sizing] 0 1
} -result {0 1}

test core-layout-1.4 {both divider halves have one centroid, within one grid step} -body {
    set centres [instance_centres [file join $work good refbuf_divider.mag]]
    lassign [centroid $centres RUPPER_*] upper_count upper
    lassign [centroid $centres RLOWER_*] lower_count lower
    list $upper_count $lower_count [expr {abs($upper - $lower) <= 0.005}]
} -result [list [dict get [::didas::sizing::read $sizing] core divider segments] \
               [dict get [::didas::sizing::read $sizing] core divider segments] 1]

test core-layout-1.5 {the halves interleave, so neither half sits apart} -body {
    set centres [instance_centres [file join $work good refbuf_divider.mag]]
    set order [lmap {name x} [lsort -real -stride 2 -index 1 $centres] {
        if {![string match RUPPER_* $name] && ![string match RLOWER_* $name]} { continue }
        string index $name 1
    }]
    list [string range [join $order ""] 0 5] [string range [join $order ""] end-5 end]
} -result {ULULUL LULULU}

test core-layout-1.6 {the core stands in two rows, no more than 1.5 times as high as wide, or as wide as high} -body {
    set channel [open [file join $work core magic.log] r]
    set log [read $channel]
    close $channel
    regexp -line {^layout: dual_refbuf_core .*, 0\.00 0\.00 (\S+) (\S+) um$} $log -> width height
    set channel [open [file join $work core dual_refbuf_core.mag] r]
    set flipped [regexp -all -line {^transform 1 0 \S+ 0 -1 } [read $channel]]
    close $channel
    list [expr {$flipped > 0}] [expr {max($width, $height) / min($width, $height) <= 1.5}]
} -result {1 1}

test core-layout-1.7 {every port of the core is labelled on metal 3 at its left edge} -body {
    set channel [open [file join $work core dual_refbuf_core.mag] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {line name} [regexp -all -inline -line {^rlabel metal3 0 \S+ \S+ \S+ \S+ (\S+)$} $text] {
        lappend names $name
    }
    expr {[lsort $names] eq [lsort $::didas::core::ports]}
} -result 1

# ---------------------------------------------------------------- bad input

set cases {
    odd     {dict set sizing core divider segments 35}
        {sizing: the divider has an odd count of 35 segments a half, which has no common centroid}
    nodummy {dict set sizing core divider dummies 0}
        {sizing: the divider has dummies '0', it needs at least 1 at each end}
    nokey   {dict unset sizing core divider dummies}
        {sizing: divider has no 'dummies'}
    zero    {dict set sizing core divider l 0}
        {sizing: the divider segment length 0 is below the kit minimum 0.5}
    letters {dict set sizing core divider l 110u}
        {sizing: the divider segment length '110u' is not a number}
}
set number 0
foreach {name edit message} $cases {
    set source [variant $name $edit]
    incr number
    test core-layout-2.$number "a divider sizing '$name' stops the divider generator and writes no GDS" -body {
        generate divider_$name refbuf_divider.tcl refbuf_divider $source
    } -result [list 1 0 "$message in '$source'"]
    test core-layout-3.$number "a divider sizing '$name' stops the core generator and writes no GDS" -body {
        generate core_$name dual_refbuf_core.tcl dual_refbuf_core $source
    } -result [list 1 0 "$message in '$source'"]
}

test core-layout-4.1 {a missing child layout stops the core generator and writes no GDS} -body {
    generate nochild dual_refbuf_core.tcl dual_refbuf_core $sizing \
        [list REFBUF_LIBRARY=[file join $work no_such_folder]]
} -match glob -result {1 0 {layout: cannot read the child layout '*refbuf_stage_vref.gds'}}

test core-layout-4.2 {a sizing without a core stops the divider generator and writes no GDS} -body {
    generate nocore refbuf_divider.tcl refbuf_divider [variant nocore {dict unset sizing core}]
} -match glob -result {1 0 {sizing: *nocore.tcl has no 'core'}}

# An odd matching load cannot stand half inside each end dummy, so its
# centroid leaves the halves' (30 segments a half and 15 of load at k = 4).
test core-layout-4.3 {a matching load off the halves' centroid stops the divider generator} -body {
    generate oddload refbuf_divider.tcl refbuf_divider \
        [variant oddload {dict set sizing core divider segments 30; dict set sizing core divider load 15}]
} -match glob -result {1 0 {layout: the matching load has its centroid at x * um, the halves at * um}}

# ---------------------------------------------------------------- row shift
# The core generator's procedures, loaded without its closing call, which
# runs Magic.  Stubs of two tracks keep the channel clearance of 0.88 um;
# two stubs of one track overlap or keep the 0.14 um metal 2 spacing, so
# 0.28 um to 0.42 um apart is refused.  The divider's VSS runs on a track of
# its own, so it keeps the clearance from a stage's VSS: on the sizing
# closed over the IBIAS range the two stubs stood 0.41 um apart with 0.13 um
# of metal 2 between them, which both DRC decks refused.

set channel [open [file join $root layout dual_refbuf_core.tcl] r]
set generator [read $channel]
close $channel
regsub {\n::refbuf::finish ::refbuf::main\s*$} $generator "\n" generator
namespace eval :: [list eval [string map [list {[info script]} [list [file join $root layout dual_refbuf_core.tcl]]] $generator]]

test core-layout-5.1 {pins of two tracks 0.41 um apart are shifted to the clearance, in either row} -body {
    list [::refbuf::row_shift {VSS 10.0} {VDD 10.41}] [::refbuf::row_shift {VDD 10.41} {VSS 10.0}]
} -result {1.3 0.5}

test core-layout-5.2 {the divider's VSS and a stage's VSS are two tracks} -body {
    set lower [list [::refbuf::track_key VSS DIV] 10.0]
    set upper [list [::refbuf::track_key VSS VREF] 10.41]
    list $lower $upper [::refbuf::row_shift $lower $upper]
} -result {{DIV:VSS 10.0} {VSS 10.41} 1.3}

test core-layout-5.3 {stubs of one track overlap or keep the metal 2 spacing} -body {
    list [::refbuf::row_shift {VSS 10.0} {VSS 10.0}] [::refbuf::row_shift {VSS 10.0} {VSS 10.27}] \
         [::refbuf::row_shift {VSS 10.0} {VSS 10.3}] [::refbuf::row_shift {VSS 10.0} {VSS 10.42}]
} -result {0.0 0.0 0.1 0.0}

# ---------------------------------------------------------------- top cell
# The top cell is drawn from the core's GDS that test 1.3 wrote.

proc mag_text {name cell} {
    set channel [open [file join $::work $name $cell.mag] r]
    set text [read $channel]
    close $channel
    return $text
}

test core-layout-6.1 {the top cell is drawn from the GDS of the core} -body {
    lrange [generate top dual_refbuf.tcl dual_refbuf $sizing [list REFBUF_LIBRARY=[file join $work core]]] 0 1
} -result {0 1}

test core-layout-6.2 {every port is labelled on metal in the top cell, and G and V1 of both stages and MID for probing} -body {
    set names {}
    foreach {line layer name} [regexp -all -inline -line {^rlabel (metal\d) \S+ \S+ \S+ \S+ \S+ (\S+)$} [mag_text top dual_refbuf]] {
        lappend names $name
    }
    lsort $names
} -result [lsort [concat $::didas::core::ports XCORE_XVREF_G XCORE_XVCM_G XCORE_V1_VREF XCORE_V1_VCM XCORE_MID]]

test core-layout-6.3 {each array holds the fingers of the sizing file} -body {
    set text [mag_text top dual_refbuf]
    list [regexp -all -line {^use refbuf_mim_w30p00_l30p00\s+CDEC_VREF_\d+$} $text] \
         [regexp -all -line {^use refbuf_mim_w30p00_l30p00\s+CDEC_VCM_\d+$} $text]
} -result [list [dict get [::didas::sizing::read $sizing] decoupling vref_out fingers] \
               [dict get [::didas::sizing::read $sizing] decoupling vcm fingers]]

test core-layout-6.4 {arrays of unequal fingers stop the top generator and write no GDS} -body {
    generate top_unequal dual_refbuf.tcl dual_refbuf \
        [variant unequal {dict set sizing decoupling vcm w 25.0}] [list REFBUF_LIBRARY=[file join $work core]]
} -result {1 0 {layout: the decoupling arrays of dual_refbuf differ in their fingers}}

test core-layout-6.5 {a missing core layout stops the top generator and writes no GDS} -body {
    generate top_nocore dual_refbuf.tcl dual_refbuf $sizing [list REFBUF_LIBRARY=[file join $work no_such_folder]]
} -match glob -result {1 0 {layout: cannot read the child layout '*dual_refbuf_core.gds'}}

cleanupTests
