# =============================================================================
# prove.test  Predictions against simulated figures and their ngspice runs
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work        [file join $root build tests prove]
set sizing      [file join $root tests cases sizing_first_cut.tcl]
set predictions [file join $root tests cases prove_predictions.tcl]
set limits      [file join $root signoff dual_refbuf.limits.toml]
set xschem      [file join $root build tests prove_netlists]
file delete -force $work $xschem
file mkdir $work
::didas::schematic::write_all [::didas::sizing::read $sizing] tests/cases/sizing_first_cut.tcl $xschem

# ---------------------------------------------------------------- helpers

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The example predictions changed by script, which works on the dict p,
# written to a new file.
proc changed {name script} {
    global work predictions
    set p [::didas::prove::read $predictions]
    eval $script
    set path [file join $work $name.tcl]
    spit $path $p
    return $path
}

# The example predictions at the given corners only.
proc cornered {name corners} {
    changed $name [format {
        set corners {%s}
        dict set p corners $corners
        set keep {{values corners} {dict filter $values script {corner value} {expr {$corner in $corners}}}}
        dict for {stage roles} [dict get $p devices] {
            dict for {role values} $roles {
                dict set p devices $stage $role [apply $keep $values $corners]
            }
        }
        dict for {loop values} [dict get $p loops] {
            dict set p loops $loop [apply $keep $values $corners]
        }
        dict set p supply [apply $keep [dict get $p supply] $corners]
    } $corners]
}

# A stand-in ngspice, put first on the PATH by standin.
set fake [file join $work fake]
file mkdir $fake
spit [file join $fake ngspice] [format "#!/bin/sh\nexec %s %s \"\$@\"\n" \
    [info nameofexecutable] [file join $root tests cases prove_standin.tcl]]
file attributes [file join $fake ngspice] -permissions 0755

# Runs didas prove in its own tclsh with the stand-in ngspice, few samples
# and its own work folder; returns the exit status, the printed report and
# the error text.
proc standin {arguments {garble {}} {samples 20}} {
    global root work fake
    set script "lappend auto_path [list [file join $root didas]]\npackage require didas\n"
    append script "set ::didas::prove::samples $samples\n"
    append script "set ::didas::prove::work [list [file join $work runs]]\n"
    append script "exit \[::didas::prove::main [list $arguments]\]\n"
    set printed [file join $work printed.txt]
    set errors  [file join $work errors.txt]
    set path $::env(PATH)
    set ::env(PATH) $fake:$path
    set ::env(PROVE_GARBLE) $garble
    set status 0
    if {[catch {exec [info nameofexecutable] << $script > $printed 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set ::env(PATH) $path
    unset ::env(PROVE_GARBLE)
    return [list $status [string trim [slurp $printed]] [string trim [slurp $errors]]]
}

# The rows of a report whose words, one space apart, match pattern.
proc rows_of {report pattern} {
    lmap line [split $report \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match $pattern [join $words]]} continue
        set words
    }
}

# A run refused before any work: its exit status, its printed text, its
# count of error lines, the error and whether it left a report or a run
# folder behind.
proc refused {arguments} {
    global work
    set report [file join $work refused.txt]
    set runs   [file join $work runs]
    file delete -force $runs {*}[glob -nocomplain $report*]
    lassign [standin [concat $arguments [list -o $report]]] status printed errors
    list $status $printed [llength [split $errors \n]] $errors \
        [llength [glob -nocomplain $report*]] [file exists $runs]
}

# A list of misses from the stand-in one with lines dropped by pattern and
# lines added.
proc listing {name {drop ""} {add {}}} {
    global root work
    set lines [lmap line [split [string trimright [slurp [file join $root tests cases prove_misses.txt]]] \n] {
        if {$drop ne "" && [string match $drop $line]} continue
        set line
    }]
    set path [file join $work $name.txt]
    spit $path [join [concat $lines $add] \n]\n
    return $path
}

# ---------------------------------------------------------------- verdict

test prove-1.1 {26 % high and 26 % low miss, 24 % either way passes} -body {
    lmap prediction {1.26 1.24 0.76 0.74} {::didas::prove::verdict $prediction 1.0}
} -result {miss pass pass miss}

test prove-1.2 {the same rule at the scale of a gm and below zero} -body {
    list [::didas::prove::verdict 3.78e-4 3.0e-4] [::didas::prove::verdict 3.72e-4 3.0e-4] \
        [::didas::prove::verdict -1.26 -1.0] [::didas::prove::verdict -0.76 -1.0]
} -result {miss pass miss pass}

test prove-1.3 {a row gives the ratio prediction over simulation} -body {
    ::didas::prove::row vref.fug tt 1.24e6 1.0e6
} -result {vref.fug tt 1.24e+06 1e+06 1.240 pass}

test prove-1.4 {a row without a prediction shows the simulation only} -body {
    ::didas::prove::row vref.pm tt "" 73.8246
} -result {vref.pm tt - 73.82 - -}

test prove-1.5 {a garbled simulated figure fails the comparison} -body {
    ::didas::prove::verdict 1.0 nan
} -returnCodes error -result {prove: the simulation is not a number: 'nan'}

# ---------------------------------------------------------------- offset

# By hand: sqrt(0.6^2 + 0.3^2 + 0.8^2 / 4) = sqrt(0.36 + 0.09 + 0.16) = 0.7810 mV.
test prove-2.1 {the VCM spread from its parts at one point} -body {
    format %.4f [::didas::prove::combined 0.6 0.3 0.8]
} -result 0.7810

test prove-2.2 {the spread is the sample deviation in any order} -body {
    list [lmap value [::didas::prove::spread {1.0 2.0 4.0} test] {format %.4f $value}] \
        [lmap value [::didas::prove::spread {4.0 1.0 2.0} test] {format %.4f $value}]
} -result {{2.3333 1.5275} {2.3333 1.5275}}

test prove-2.3 {a second operating point fails as the last sample} -body {
    ::didas::prove::spread {0.5 -1.2 812.0} {refbuf_stage_vref.out at ss_cold}
} -returnCodes error -result {prove: sample 3 of refbuf_stage_vref.out at ss_cold is 812.0 mV, a second operating point}

test prove-2.4 {a second operating point fails as the first sample} -body {
    ::didas::prove::spread {-812.0 0.5 -1.2} {refbuf_stage_vref.out at ss_cold}
} -returnCodes error -result {prove: sample 1 of refbuf_stage_vref.out at ss_cold is -812.0 mV, a second operating point}

test prove-2.5 {equal samples mean no mismatch was drawn} -body {
    ::didas::prove::spread {0.25 0.25 0.25} divider
} -returnCodes error -result {prove: all 3 samples of divider are equal, so no mismatch was drawn}

# ---------------------------------------------------------------- printed values

set printed "@m.xtop.xcore.xvref.xn2_1.msky130_fd_pr__nfet_g5v0d10v5\[gm\] = 2.086262e-05\nfug_hz = 1.651299e+06\n"

test prove-3.1 {printed values by their ngspice names} -body {
    ::didas::prove::values $printed [list fug_hz "@m.xtop.xcore.xvref.xn2_1.msky130_fd_pr__nfet_g5v0d10v5\[gm\]"]
} -result [list "@m.xtop.xcore.xvref.xn2_1.msky130_fd_pr__nfet_g5v0d10v5\[gm\]" 2.086262e-05 fug_hz 1.651299e+06]

test prove-3.2 {a figure printed as nan fails} -body {
    ::didas::prove::values [string map {1.651299e+06 nan} $printed] fug_hz
} -returnCodes error -result {prove: 'fug_hz' is not a number: 'nan'}

test prove-3.3 {a figure missing from the output fails} -body {
    ::didas::prove::values $printed {fug_hz pm_deg dc_deg}
} -returnCodes error -result {prove: 2 of 3 values are missing, the first 'pm_deg'}

test prove-3.4 {an empty figure, as a failed measure leaves it, fails} -body {
    ::didas::prove::values "fug_hz = \npm_deg = 73.8\n" {fug_hz pm_deg}
} -returnCodes error -result {prove: 1 of 2 values are missing, the first 'fug_hz'}

test prove-3.5 {a figure printed twice fails} -body {
    ::didas::prove::values "$printed$printed" fug_hz
} -returnCodes error -result {prove: 'fug_hz' is printed twice}

# ---------------------------------------------------------------- predictions

test prove-4.1 {the example predictions read with every sign-off corner} -body {
    set p [::didas::prove::read $predictions]
    ::didas::prove::check $p [::didas::sizing::read $sizing] $limits
    list [dict get $p corners] [dict keys [dict get $p devices]] [dict keys [dict get $p loops]]
} -result {{tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot} {refbuf_stage_vref refbuf_stage_vcm} {vref vcm}}

test prove-4.2 {predictions without a supply fail} -body {
    ::didas::prove::read [changed nosupply {dict unset p supply}]
} -returnCodes error -match glob -result {prove: predictions '*nosupply.tcl' has no 'supply'}

test prove-4.3 {a role without its id at one corner fails} -body {
    ::didas::prove::read [changed noid {dict unset p devices refbuf_stage_vcm n4 ff_hot id}]
} -returnCodes error -match glob -result {prove: refbuf_stage_vcm n4 at ff_hot of predictions '*noid.tcl' has no 'id'}

test prove-4.4 {a loop without a corner fails} -body {
    ::didas::prove::read [changed nocorner {dict unset p loops vref sf_hot}]
} -returnCodes error -match glob -result {prove: loop vref of predictions '*nocorner.tcl' has no 'sf_hot'}

test prove-4.5 {a value that is not a number fails} -body {
    ::didas::prove::read [changed word {dict set p devices refbuf_stage_vref n2 tt gm fast}]
} -returnCodes error -match glob -result {prove: gm of refbuf_stage_vref n2 at tt of predictions '*word.tcl' is not a number: 'fast'}

test prove-4.6 {a sigma of nan fails} -body {
    ::didas::prove::read [changed nan {dict set p offset vcm sigma_mv nan}]
} -returnCodes error -match glob -result {prove: sigma_mv of offset vcm of predictions '*nan.tcl' is not a number: 'nan'}

test prove-4.7 {an unknown quantity fails} -body {
    ::didas::prove::read [changed gds {dict set p devices refbuf_stage_vref n2 tt gds 1e-7}]
} -returnCodes error -match glob -result {prove: refbuf_stage_vref n2 at tt of predictions '*gds.tcl' has an unknown key 'gds'}

test prove-4.8 {a repeated role fails} -body {
    set path [file join $work twice.tcl]
    spit $path [string map {"    refbuf_stage_vcm \{" "    refbuf_stage_vcm \{\n        n2 \{tt \{gm 1 id 1\}\}"} \
                    [string map {"        n2 " "        n2 {} n2 "} [slurp $predictions]]]
    ::didas::prove::read $path
} -returnCodes error -match glob -result {prove: stage refbuf_stage_vref of predictions '*twice.tcl' gives 'n2' twice}

test prove-4.9 {a garbled file fails} -body {
    set path [file join $work garbled.tcl]
    spit $path [string range [slurp $predictions] 0 900]
    ::didas::prove::read $path
} -returnCodes error -match glob -result {prove: predictions '*garbled.tcl' is not a dict}

test prove-4.10 {a corner the limits do not have fails} -body {
    set p [::didas::prove::read [changed typo {
        dict set p corners {tt ss_cld}
        set typo {{values} {list tt [dict get $values tt] ss_cld [dict get $values tt]}}
        dict for {stage roles} [dict get $p devices] {
            dict for {role values} $roles {
                dict set p devices $stage $role [apply $typo $values]
            }
        }
        dict for {loop values} [dict get $p loops] {
            dict set p loops $loop [apply $typo $values]
        }
        dict set p supply [apply $typo [dict get $p supply]]
    }]]
    ::didas::prove::check $p [::didas::sizing::read $sizing] $limits
} -returnCodes error -result {prove: the predictions list corner 'ss_cld', which the limits file does not have}

test prove-4.11 {a stage without one of the least roles fails} -body {
    set p [::didas::prove::read [changed nosink {dict unset p devices refbuf_stage_vcm sink_in}]]
    ::didas::prove::check $p [::didas::sizing::read $sizing] $limits
} -returnCodes error -result {prove: the predictions have no role 'sink_in' of refbuf_stage_vcm}

test prove-4.12 {a capacitor role fails} -body {
    set p [::didas::prove::read [changed comp {
        dict set p devices refbuf_stage_vref comp [dict get $p devices refbuf_stage_vref n2]
    }]]
    ::didas::prove::check $p [::didas::sizing::read $sizing] $limits
} -returnCodes error -result {prove: role 'comp' of refbuf_stage_vref in the predictions is a cap_mim_m3_1, not a transistor}

test prove-4.13 {a role the sizing does not have fails} -body {
    set p [::didas::prove::read [changed n5 {
        dict set p devices refbuf_stage_vref n5 [dict get $p devices refbuf_stage_vref n2]
    }]]
    ::didas::prove::check $p [::didas::sizing::read $sizing] $limits
} -returnCodes error -result {prove: the predictions name role 'n5' of refbuf_stage_vref, which the sizing does not have}

test prove-4.14 {predictions without the VCM offset fail} -body {
    set p [::didas::prove::read [changed novcm {dict unset p offset vcm}]]
    ::didas::prove::check $p [::didas::sizing::read $sizing] $limits
} -returnCodes error -result {prove: the predictions have no offset of 'vcm'}

# ---------------------------------------------------------------- netlists

test prove-5.1 {the open loop moves the four pair_fb gates to FB} -body {
    set text [::didas::prove::opened [slurp [file join $xschem refbuf_stage_vref.spice]] refbuf_stage_vref]
    list [regexp -all -line {^XPAIR_FB_\d+ DFB FB TAIL TAIL } $text] [regexp -all -line {^XPAIR_FB_.* V1 } $text] \
        [regexp -line {^\.subckt refbuf_stage_vref_open VDD VSS IBIAS IN OUT V1 FB$} $text] \
        [regexp -line {^\.ends refbuf_stage_vref_open$} $text]
} -result {4 0 1 1}

test prove-5.2 {a stage without pair_fb fingers cannot be opened} -body {
    set text [slurp [file join $xschem refbuf_stage_vcm.spice]]
    ::didas::prove::opened [regsub -all -line {^XPAIR_FB_.*$} $text ""] refbuf_stage_vcm
} -returnCodes error -result {prove: the netlist of refbuf_stage_vcm has no pair_fb finger}

test prove-5.3 {a netlist with fewer fingers than the sizing fails} -body {
    set folder [file join $work stale]
    file mkdir $folder
    foreach file [glob -directory $xschem *.spice] { file copy -force $file $folder }
    set text [slurp [file join $folder refbuf_stage_vref.spice]]
    spit [file join $folder refbuf_stage_vref.spice] [regsub -line {^XN4_18 .*$} $text ""]
    ::didas::prove::devices [::didas::prove::read $predictions] [::didas::sizing::read $sizing] $folder
} -returnCodes error -result {prove: the netlist of refbuf_stage_vref has 17 fingers of n4, the sizing 18}

test prove-5.4 {the divider splits in the middle} -body {
    ::didas::prove::ratio $xschem
} -result 0.5

# ---------------------------------------------------------------- stand-in runs
# The stand-in gives every finger 10 uS and 1 uA, 67 uA of supply and a
# loop of 1.5 MHz, so the sums follow the finger counts of the sizing.

set standin [changed standin {
    set fingers {tail 2 pair_in 4 load_in 1 sink_in 3 mirror_out 3 n1 2 n2 18 n3 2 n4 18}
    foreach stage {refbuf_stage_vref refbuf_stage_vcm} {
        dict for {role count} $fingers {
            if {$stage eq "refbuf_stage_vcm" && $role in {n2 n4}} { set count 12 }
            foreach corner [dict get $p corners] {
                dict set p devices $stage $role $corner [list gm [expr {$count * 1e-5}] id [expr {$count * 1e-6}]]
            }
        }
    }
    foreach corner [dict get $p corners] {
        dict set p supply $corner 67e-6
        dict set p loops vref $corner {fug 1.5e6}
        dict set p loops vcm $corner {fug 1.5e6}
    }
    dict set p devices refbuf_stage_vref n2 ss_hot gm [expr {18e-5 * 1.26}]
    dict set p devices refbuf_stage_vcm n2 ss_hot id [expr {12e-6 * 0.74}]
    dict set p devices refbuf_stage_vref n4 ss_hot gm [expr {18e-5 * 1.24}]
    dict set p devices refbuf_stage_vcm n4 ss_hot id [expr {12e-6 * 0.76}]
    dict set p loops vcm ff_cold {fug 1.5e6 pm 40}
    dict set p offset {vref {sigma_mv 1.0} vcm {sigma_mv 1.0}}
}]

test prove-6.1 {misses without a list print the report, exit 1 and write no report file} -body {
    set report [file join $work report.txt]
    file delete -force {*}[glob -nocomplain $report*]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -o $report -mc {tt ff_hot}]] status printed errors
    list $status $errors [lrange [split $printed \n] end-4 end] [glob -nocomplain $report*]
} -result {1 {prove: 3 misses and no -misses list, the first refbuf_stage_vref.n2.gm ss_hot at a ratio of 1.260} {{3 misses in 356 comparisons} {no list of misses given} {miss not listed: refbuf_stage_vref.n2.gm ss_hot at 1.260} {miss not listed: refbuf_stage_vcm.n2.id ss_hot at 0.740} {miss not listed: vcm.pm ff_cold at 0.571}} {}}

test prove-6.2 {the misses are the rows past 25 %, in both directions} -body {
    rows_of $printed "* miss"
} -result {{refbuf_stage_vref.n2.gm ss_hot 0.0002268 0.00018 1.260 miss} {refbuf_stage_vcm.n2.id ss_hot 8.88e-06 1.2e-05 0.740 miss} {vcm.pm ff_cold 40 70 0.571 miss}}

test prove-6.3 {every sum, the supply and the loops at every corner} -body {
    list [llength [rows_of $printed "refbuf_stage_v*"]] [rows_of $printed "refbuf_stage_vcm.n4.id ss_hot *"] \
        [llength [rows_of $printed "supply *pass"]] [llength [rows_of $printed "v*.fug *pass"]] \
        [rows_of $printed "vref.pm fs_cold *"]
} -result {324 {{refbuf_stage_vcm.n4.id ss_hot 9.12e-06 1.2e-05 0.760 pass}} 9 18 {{vref.pm fs_cold - 70 - -}}}

test prove-6.4 {the spreads only at the Monte Carlo corners} -body {
    set rows [rows_of $printed "*.sigma_mv *"]
    list [lsort -unique [lmap row $rows {lindex $row 1}]] [llength $rows] \
        [lmap row [rows_of $printed "vcm.sigma_mv tt *"] {expr {[lindex $row 3] > 0.5 && [lindex $row 3] < 2.0}}]
} -result {{ff_hot tt} 10 1}

test prove-6.5 {a gm printed as nan fails the run} -body {
    set name "@m.xtop.xcore.xvcm.xn3_2.msky130_fd_pr__nfet_g5v0d10v5\[gm\]"
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt] [list $name nan]] status printed errors
    list $status $printed $errors
} -match glob -result {1 {} {prove: '@m.xtop.xcore.xvcm.xn3_2.msky130_fd_pr__nfet_g5v0d10v5\[gm\]' is not a number: 'nan' in */tt/op/deck.sp}}

test prove-6.6 {a loop figure missing from the output fails the run} -body {
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt] {fug_hz missing}] status printed errors
    list $status $printed $errors
} -match glob -result {1 {} {prove: 1 of 3 values are missing, the first 'fug_hz' in */tt/loop_vref/deck.sp}}

test prove-6.7 {a garbled sample fails the run} -body {
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt] {mid_mv_7 0.1x}] status printed errors
    list $status $printed $errors
} -match glob -result {1 {} {prove: 'mid_mv_7' is not a number: '0.1x' in */tt/refbuf_divider_001/deck.sp}}

test prove-6.8 {predictions without a sign-off corner fail before any run} -body {
    refused [list $sizing [cornered ttonly tt] -n $xschem -j 2]
} -match glob -result {1 {} 1 {prove: predictions '*ttonly.tcl' have no sign-off corner ss_cold, ss_hot, ff_cold, ff_hot, sf_cold, sf_hot, fs_cold, fs_hot} 0 0}

test prove-6.9 {a Monte Carlo corner outside the predictions fails} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc {tt ss_cld}]
} -match glob -result {1 {} 1 {prove: -mc corner 'ss_cld' is not a corner of predictions '*standin.tcl'} 0 0}

test prove-6.10 {an unknown option fails} -body {
    refused [list $sizing $standin -x 2]
} -result {1 {} 1 {prove: unknown option '-x', usage: didas prove SIZING PREDICTIONS ?-j WORKERS? ?-o REPORT? ?-n NETLISTS? ?-mc CORNERS? ?-misses FILE?} 0 0}

# ---------------------------------------------------------------- real run
# One corner with ngspice and three samples: the first-cut schematic gives
# the figures the example predictions were rounded from.

test prove-7.1 {ngspice at tt matches the example predictions but for the changed rows} -body {
    set result [::didas::prove::run $sizing [cornered tt tt] $xschem [file join $work real] 2 all 3]
    set misses [lmap row [dict get $result rows] {
        if {[lindex $row 5] ne "miss" || [string match *.sigma_mv [lindex $row 0]]} continue
        lrange $row 0 1
    }]
    list [dict get $result runs] [llength [dict get $result rows]] $misses
} -result {10 46 {{refbuf_stage_vref.n2.gm tt} {vcm.fug tt}}}

# ---------------------------------------------------------------- listed misses
# The stand-in list holds the three misses of the stand-in predictions.

set cases_list [file join $root tests cases prove_misses.txt]

test prove-8.1 {every miss listed: exit 0 and the report file written whole} -body {
    set report [file join $work listed.txt]
    file delete -force {*}[glob -nocomplain $report*]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -o $report -mc {tt ff_hot} -misses $cases_list]] \
        status printed errors
    set full $printed
    list $status $errors [lrange [split $printed \n] end-1 end] [string equal [slurp $report] $printed\n] \
        [llength [glob -nocomplain $report*]]
} -result [list 0 {} [list {3 misses in 356 comparisons} "3 of the misses listed in $cases_list"] 1 1]

test prove-8.2 {the last miss not listed: exit 1, one line naming it and no report file} -body {
    set list [listing nopm "vcm.pm *"]
    set report [file join $work unlisted.txt]
    file delete -force {*}[glob -nocomplain $report*]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -o $report -mc tt -misses $list]] \
        status printed errors
    list $status $errors [lrange [split $printed \n] end-1 end] [glob -nocomplain $report*]
} -match glob -result {1 {prove: 1 of 3 misses not listed in '*nopm.txt', the first vcm.pm ff_cold at a ratio of 0.571} {{2 of the misses listed in *nopm.txt} {miss not listed: vcm.pm ff_cold at 0.571}} {}}

test prove-8.3 {the first miss not listed: exit 1, one line naming it} -body {
    set list [listing non2gm "refbuf_stage_vref.n2.gm *"]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt -misses $list]] status printed errors
    list $status $errors [lrange [split $printed \n] end-1 end]
} -match glob -result {1 {prove: 1 of 3 misses not listed in '*non2gm.txt', the first refbuf_stage_vref.n2.gm ss_hot at a ratio of 1.260} {{2 of the misses listed in *non2gm.txt} {miss not listed: refbuf_stage_vref.n2.gm ss_hot at 1.260}}}

test prove-8.4 {a listed comparison that passes is reported and the run exits 0} -body {
    set list [listing passing "" {"refbuf_stage_vref.n4.gm  ss_hot  predicted 24 % high on purpose"}]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt -misses $list]] status printed errors
    list $status $errors [lrange [split $printed \n] end-1 end]
} -match glob -result {0 {} {{3 of the misses listed in *passing.txt} {listed miss passes: refbuf_stage_vref.n4.gm ss_hot at 1.240 (predicted 24 % high on purpose), narrow the list}}}

test prove-8.5 {a listed spread outside the Monte Carlo corners is reported as not compared} -body {
    set list [listing spread "" {"vref.sigma_mv  ss_cold  a spread at a corner that -mc leaves out"}]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt -misses $list]] status printed errors
    list $status $errors [lindex [split $printed \n] end]
} -result {0 {} {listed miss not compared: vref.sigma_mv ss_cold (a spread at a corner that -mc leaves out)}}

test prove-8.6 {a missing list fails with one line before any run} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc tt -misses [file join $work no_such_misses.txt]]
} -match glob -result {1 {} 1 {prove: cannot read listed misses '*no_such_misses.txt'} 0 0}

test prove-8.7 {a line without a reason fails with one line before any run} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc tt -misses [listing noreason "vcm.pm *" {"vcm.pm  ff_cold"}]]
} -match glob -result {1 {} 1 {prove: listed misses '*noreason.txt' line 10 names no quantity, corner and reason: 'vcm.pm  ff_cold'} 0 0}

test prove-8.8 {a line naming a corner the predictions do not have fails} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc tt -misses [listing typo "" {"vcm.pm  ff_cld  a typing error"}]]
} -match glob -result {1 {} 1 {prove: listed misses '*typo.txt' line 11 names 'vcm.pm ff_cld', which the proof does not compare} 0 0}

test prove-8.9 {a line naming a figure without a prediction fails} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc tt -misses [listing unpredicted "" {"vref.pm  tt  not predicted"}]]
} -match glob -result {1 {} 1 {prove: listed misses '*unpredicted.txt' line 11 names 'vref.pm tt', which the proof does not compare} 0 0}

test prove-8.10 {a comparison listed twice fails} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc tt -misses [listing twice "" {"vcm.pm  ff_cold  again"}]]
} -match glob -result {1 {} 1 {prove: listed misses '*twice.txt' line 11 lists 'vcm.pm ff_cold' twice} 0 0}

test prove-8.11 {rows against the list: unlisted misses, listed passes and listed rows not compared} -body {
    set rows {{a tt 1 1 1.000 pass} {b tt 2 1 2.000 miss} {c tt 2 1 2.000 miss} {d tt 1 1 1.000 pass} {e tt - 1 - -}}
    set sifted [::didas::prove::sift $rows {{c tt} x {a tt} x {e tt} x {f ss_hot} x}]
    list [dict get $sifted unlisted] [dict get $sifted passing] [dict get $sifted absent]
} -result {{{b tt 2 1 2.000 miss}} {{a tt 1 1 1.000 pass}} {{e tt} {f ss_hot}}}

test prove-8.12 {every comparison of a stand-in run can be listed, and the spreads at other corners} -body {
    set known [::didas::prove::comparable [::didas::prove::read $standin]]
    set made [lmap row [rows_of $full "*"] {
        if {[llength $row] != 6 || [lindex $row 5] ni {pass miss}} continue
        lrange $row 0 1
    }]
    set outside [lmap key $made { if {[dict exists $known $key]} continue; set key }]
    set others [lmap key [dict keys $known] { if {$key in $made} continue; lindex $key 0 }]
    list [llength $made] $outside [lsort -unique $others] [llength $others]
} -result {356 {} {vcm.sigma_mv vref.sigma_mv} 14}

# ---------------------------------------------------------------- refusals
# Each bad input fails before any run with one line naming the file or the
# option and the bad value, and leaves no report file.

test prove-9.1 {no workers fails} -body {
    refused [list $sizing $standin -n $xschem -j 0 -mc tt]
} -result {1 {} 1 {prove: -j '0' is not a whole number of 1 or more} 0 0}

test prove-9.2 {an empty Monte Carlo list fails} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc {}]
} -result {1 {} 1 {prove: -mc names no corner} 0 0}

test prove-9.3 {a netlist folder that does not exist fails} -body {
    refused [list $sizing $standin -n [file join $work no_such_folder] -j 2 -mc tt]
} -match glob -result {1 {} 1 {prove: -n '*no_such_folder' is not a folder} 0 0}

test prove-9.4 {a report under a plain file fails and writes nothing} -body {
    set plain [file join $work plain.txt]
    spit $plain ""
    file delete -force [file join $work runs]
    lassign [standin [list $sizing $standin -n $xschem -j 2 -mc tt -o [file join $plain report.txt]]] \
        status printed errors
    list $status $printed $errors [file exists [file join $work runs]] [file size $plain]
} -match glob -result {1 {} {prove: -o '*plain.txt/report.txt' cannot be written, because '*plain.txt' is not a writable folder} 0 0}

test prove-9.5 {missing predictions fail} -body {
    refused [list $sizing [file join $work no_such_predictions.tcl] -n $xschem -j 2 -mc tt]
} -match glob -result {1 {} 1 {prove: cannot read predictions '*no_such_predictions.tcl'} 0 0}

test prove-9.6 {garbled predictions fail} -body {
    set path [file join $work cut.tcl]
    spit $path [string range [slurp $standin] 0 900]
    refused [list $sizing $path -n $xschem -j 2 -mc tt]
} -match glob -result {1 {} 1 {prove: predictions '*cut.tcl' is not a dict} 0 0}

test prove-9.7 {a value across two lines fails with one line} -body {
    refused [list $sizing [changed split {dict set p devices refbuf_stage_vref n2 tt gm "1e-5\n2e-5"}] -n $xschem -j 2 -mc tt]
} -match glob -result {1 {} 1 {prove: gm of refbuf_stage_vref n2 at tt of predictions '*split.tcl' is not a number: '1e-5 2e-5'} 0 0}

test prove-9.8 {a missing sizing fails} -body {
    refused [list [file join $work no_such_sizing.tcl] $standin -n $xschem -j 2 -mc tt]
} -match glob -result {1 {} 1 {prove: cannot read sizing '*no_such_sizing.tcl'} 0 0}

test prove-9.9 {a garbled sizing fails} -body {
    set path [file join $work cut_sizing.tcl]
    spit $path [string range [slurp $sizing] 0 1500]
    refused [list $path $standin -n $xschem -j 2 -mc tt]
} -match glob -result {1 {} 1 {sizing: '*cut_sizing.tcl' is not a Tcl dict} 0 0}

test prove-9.10 {a sizing with a bad value names the file, the device and the value} -body {
    set path [file join $work zero.tcl]
    spit $path [regsub {(n2\s+\{[^\}]*fingers\s+)\d+} [slurp $sizing] {\10}]
    refused [list $path $standin -n $xschem -j 2 -mc tt]
} -match glob -result {1 {} 1 {sizing: device 'n2' of stage '*' has fingers '0', not a whole number of at least 1 in '*zero.tcl'} 0 0}

test prove-9.11 {too few arguments print the usage} -body {
    refused [list $sizing]
} -result {1 {} 1 {usage: didas prove SIZING PREDICTIONS ?-j WORKERS? ?-o REPORT? ?-n NETLISTS? ?-mc CORNERS? ?-misses FILE?} 0 0}

test prove-9.12 {an empty list path fails rather than proving without a list} -body {
    refused [list $sizing $standin -n $xschem -j 2 -mc tt -misses {}]
} -result {1 {} 1 {prove: -misses is empty} 0 0}

cleanupTests
