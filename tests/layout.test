# =============================================================================
# layout.test  Tests of the Magic stage generator
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set generator [file join $root layout refbuf_stage.tcl]
set sizing    [file join $root build didas sizing dual_refbuf.tcl]
set work      [file join $root build tests layout]
set magicrc   [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers
# Runs the generator in its own folder.  Returns the exit status, whether a
# GDS was written and the last line printed.

proc generate {name stage source} {
    global generator work magicrc
    set folder [file join $work $name]
    file mkdir $folder
    set gds [file join $folder $stage.gds]
    set log [file join $folder magic.log]
    set status 0
    if {[catch {
        exec sh -c {cd "$1" && REFBUF_STAGE="$2" REFBUF_SIZING="$3" REFBUF_GDS="$4" \
            exec magic -dnull -noconsole -rcfile "$5" "$6" < /dev/null > magic.log 2>&1} \
            sh $folder $stage $source $gds $magicrc $generator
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

# Centre in um of every instance in a .mag file: name -> {x y}
proc instance_centres {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set name ""
    foreach line $lines {
        if {[regexp {^use \S+\s+(\S+)} $line -> name]} { continue }
        regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e f
        if {$name ne "" && [regexp {^box (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            set xm [expr {($x0 + $x1) / 2.0}]
            set ym [expr {($y0 + $y1) / 2.0}]
            dict set result $name [list [expr {($c + $a * $xm + $b * $ym) / 200.0}] \
                                        [expr {($f + $d * $xm + $e * $ym) / 200.0}]]
            set name ""
        }
    }
    return $result
}

# Count and centroid {x y} of the instances whose names match a pattern
proc centroid {centres pattern} {
    set places [dict values [dict filter $centres key $pattern]]
    set count [llength $places]
    set x [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 0}]] / $count}]
    set y [expr {[tcl::mathop::+ {*}[lmap place $places {lindex $place 1}]] / $count}]
    return [list $count $x $y]
}

# N-well rectangles of a .mag file in um
proc wells {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set result {}
    set inside 0
    foreach line $lines {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            set inside [expr {$layer eq "nwell"}]
        } elseif {$inside && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x0 y0 x1 y1]} {
            lappend result [lmap value [list $x0 $y0 $x1 $y1] {expr {$value / 200.0}}]
        }
    }
    return $result
}

proc inside {place box} {
    lassign $place x y
    lassign $box x0 y0 x1 y1
    return [expr {$x > $x0 && $x < $x1 && $y > $y0 && $y < $y1}]
}

# Whether both roles of every pair have one centroid, in x or in both axes
proc shared_centroids {path pairs {axes {x y}}} {
    set centres [instance_centres $path]
    set result {}
    foreach {first second} $pairs {
        lassign [centroid $centres ${first}_\[0-9\]*] count x y
        lassign [centroid $centres ${second}_\[0-9\]*] other u v
        if {$axes eq "x"} { set y $v }
        lappend result [expr {$count > 0 && $other > 0 && abs($x - $u) <= 0.005 && abs($y - $v) <= 0.005}]
    }
    return [lsort -unique $result]
}

# Names of the labels of a .mag file
proc labels {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    lmap {- name} [regexp -all -inline -line {^rlabel \S+ \S+ \S+ \S+ \S+ \S+ (\S+)$} $text] { set name }
}

set large [file join $root tests cases sizing_large.tcl]
set didas [file join $root tests cases sizing_didas.tcl]

# ---------------------------------------------------------------- good input

test layout-1.1 {the VCM stage is drawn and written as GDS} -body {
    lrange [generate good refbuf_stage_vcm $sizing] 0 1
} -result {0 1}

test layout-1.2 {the VREF stage of the large sizing is drawn in wrapped rows and written as GDS} -body {
    lrange [generate large refbuf_stage_vref $large] 0 1
} -result {0 1}

test layout-1.3 {the stage of the large sizing is no more than 1.5 times as high as wide, or as wide as high} -body {
    set channel [open [file join $work large magic.log] r]
    set log [read $channel]
    close $channel
    regexp -line {^layout: refbuf_stage_vref .*, 0\.00 0\.00 (\S+) (\S+) um$} $log -> width height
    expr {max($width, $height) / min($width, $height) <= 1.5}
} -result 1

test layout-1.4 {every matched role of the large sizing shares its group's centroid in both axes} -body {
    shared_centroids [file join $work large refbuf_stage_vref.mag] {
        PAIR_FB PAIR_IN LOAD_FB LOAD_IN SINK_FB SINK_IN MIRROR_REF MIRROR_OUT N1 N2 N3 N4 CAS1 CAS2}
} -result 1

test layout-1.5 {the input pair and its dummies stand in an n-well of their own, 2 um or more from the other} -body {
    set centres [instance_centres [file join $work large refbuf_stage_vref.mag]]
    set wells [wells [file join $work large refbuf_stage_vref.mag]]
    set pair {}
    set other {}
    foreach well $wells {
        set pairs [dict filter $centres script {name place} {
            expr {[string match PAIR_* $name] && [inside $place $well]}
        }]
        set rest [dict filter $centres script {name place} {
            expr {![string match PAIR_* $name] && [inside $place $well]}
        }]
        if {[dict size $pairs] > 0 && [dict size $rest] == 0} { lappend pair $well }
        if {[dict size $rest] > 0 && [dict size $pairs] == 0} { lappend other $well }
    }
    lassign [lindex $pair 0] x0 y0 x1 y1
    lassign [lindex $other 0] a b c d
    set gap [expr {max($a - $x1, $x0 - $c, $b - $y1, $y0 - $d)}]
    set placed [dict size [dict filter $centres key PAIR_*]]
    list [llength $pair] [llength $other] [expr {$gap >= 2.0}] $placed
} -result {1 1 1 34}

test layout-1.6 {the VCM stage of the Didas sizing, with fingers up to 47 um wide, is drawn and written as GDS} -body {
    lrange [generate didas refbuf_stage_vcm $didas] 0 1
} -result {0 1}

test layout-1.8 {the matched roles of even finger counts in the Didas sizing share one x centroid beside tap columns} -body {
    shared_centroids [file join $work didas refbuf_stage_vcm.mag] {PAIR_FB PAIR_IN N1 N2 N3 N4 CAS1 CAS2} x
} -result 1

# ---------------------------------------------------------------- bad input

test layout-2.1 {a missing device fails and writes no GDS} -body {
    generate nodevice refbuf_stage_vref \
        [variant nodevice {dict unset sizing stages refbuf_stage_vref devices n4}]
} -match glob -result {1 0 {sizing: stage 'refbuf_stage_vref' has no device 'n4' in '*'}}

test layout-2.2 {a missing width fails and writes no GDS} -body {
    generate nowidth refbuf_stage_vref \
        [variant nowidth {dict unset sizing stages refbuf_stage_vref devices pair_in w}]
} -match glob -result {1 0 {sizing: device 'pair_in' of stage 'refbuf_stage_vref' has no 'w' in '*'}}

test layout-2.3 {a non-numeric length fails and writes no GDS} -body {
    generate badlength refbuf_stage_vref \
        [variant badlength {dict set sizing stages refbuf_stage_vref devices n1 l 2u}]
} -match glob -result {1 0 {sizing: device 'n1' of stage 'refbuf_stage_vref' has non-numeric l '2u' in '*'}}

test layout-2.4 {a finger count that is not whole fails and writes no GDS} -body {
    generate halffinger refbuf_stage_vref \
        [variant halffinger {dict set sizing stages refbuf_stage_vref devices n2 fingers 17.5}]
} -match glob -result {1 0 {sizing: device 'n2' of stage 'refbuf_stage_vref' has fingers '17.5', not a whole number of at least 1 in '*'}}

test layout-2.5 {an unknown kit fails and writes no GDS} -body {
    generate nokit refbuf_stage_vref [variant nokit {dict set sizing kit nokit}]
} -match glob -result {1 0 {sizing: unknown kit 'nokit' in *}}

test layout-2.6 {an unknown device model fails and writes no GDS} -body {
    generate nomodel refbuf_stage_vref \
        [variant nomodel {dict set sizing stages refbuf_stage_vref devices n3 model nokit_nfet}]
} -match glob -result {1 0 {sizing: device 'n3' of stage 'refbuf_stage_vref' has unknown model 'nokit_nfet' in '*'}}

test layout-2.9 {an unknown device name fails and writes no GDS} -body {
    generate nokitdevice refbuf_stage_vref [variant nokitdevice \
        {dict set sizing stages refbuf_stage_vref devices nokit_device {model nfet_g5v0d10v5 w 1 l 1 fingers 1}}]
} -match glob -result {1 0 {sizing: stage 'refbuf_stage_vref' has unknown device 'nokit_device' in '*'}}

test layout-2.7 {a stage that the sizing lacks fails and writes no GDS} -body {
    generate nostage refbuf_stage_nokit $sizing
} -match glob -result {1 0 {layout: stage 'refbuf_stage_nokit' is not in *}}

test layout-2.8 {a missing sizing file fails and writes no GDS} -body {
    generate nofile refbuf_stage_vref [file join $work no_such_sizing.tcl]
} -match glob -result {1 0 {sizing: cannot read file *}}

# ---------------------------------------------------------------- gate line filter
# The filter's segments stand in the top row of the capacitor array, right
# of its last finger (30 um MIM fingers, so 15 um from centre to edge), and
# its output NB is labelled where the stage has a filter only.

test layout-3.1 {the VCM filter segments stand in one row at one pitch right of the top row's last capacitor} -body {
    set centres [instance_centres [file join $work good refbuf_stage_vcm.mag]]
    set fingers [dict get [::didas::sizing::read $sizing] stages refbuf_stage_vcm devices filter fingers]
    set capacitors [dict values [dict filter $centres key COMP_*]]
    set row [tcl::mathfunc::max {*}[lmap place $capacitors {lindex $place 1}]]
    set last [tcl::mathfunc::max {*}[lmap place $capacitors {
        expr {abs([lindex $place 1] - $row) < 0.01 ? [lindex $place 0] : [continue]}
    }]]
    set places {}
    for {set i 1} {$i <= $fingers} {incr i} { lappend places [dict get $centres FILTER_$i] }
    set heights [lsort -unique [lmap place $places {format %.3f [lindex $place 1]}]]
    set pitches [lsort -unique [lmap a [lrange $places 0 end-1] b [lrange $places 1 end] {
        format %.3f [expr {[lindex $b 0] - [lindex $a 0]}]
    }]]
    list [dict size [dict filter $centres key FILTER_*]] [llength $heights] [llength $pitches] \
         [expr {[lindex $places 0 0] > $last + 15.0}] [expr {abs([lindex $heights 0] - $row) < 15.0}]
} -result [list [dict get [::didas::sizing::read $sizing] stages refbuf_stage_vcm devices filter fingers] 1 1 1 1]

test layout-3.2 {NB is labelled in the filtered VCM stage and not in a VREF stage without a filter} -body {
    lassign [generate plain refbuf_stage_vref [variant plain {
        dict unset sizing stages refbuf_stage_vref devices filter
    }]] status written
    list $status $written [expr {"NB" in [labels [file join $work good refbuf_stage_vcm.mag]]}] \
         [expr {"NB" in [labels [file join $work plain refbuf_stage_vref.mag]]}] \
         [dict size [dict filter [instance_centres [file join $work plain refbuf_stage_vref.mag]] key FILTER_*]]
} -result {0 1 1 0 0}

test layout-3.3 {the one generator draws a filter of two segments given to the VREF stage} -body {
    lassign [generate filtered refbuf_stage_vref [variant filtered {
        dict set sizing stages refbuf_stage_vref devices filter {model res_xhigh_po_0p35 w 0.35 l 67.82 fingers 2}
    }]] status written
    set path [file join $work filtered refbuf_stage_vref.mag]
    list $status $written [lsort [dict keys [dict filter [instance_centres $path] key FILTER_*]]] \
         [expr {"NB" in [labels $path]}]
} -result {0 1 {FILTER_1 FILTER_2} 1}

cleanupTests
