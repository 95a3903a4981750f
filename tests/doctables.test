# =============================================================================
# doctables.test  Tests of the generated tables of the datasheet
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas
source [file join $root didas doctables.tcl]

set cases    [file join $root tests cases]
set work     [file join $root build tests doctables]
set snapshot [file join $cases doctables_snapshot.csv]
set limits   [::didas::doctables::configuration [file join $cases doctables_limits.toml]]
set card     [::didas::resistor::card nom]
file delete -force $work
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The case snapshot with one line replaced, read back
proc variant {name pattern replacement} {
    global snapshot work
    set text [slurp $snapshot]
    set changed [regsub -all -line $pattern $text $replacement]
    if {$changed eq $text} {
        error "variant $name: '$pattern' matches nothing"
    }
    ::didas::doctables::read_snapshot [spill [file join $work $name.csv] $changed]
}

proc row {min max points} {
    dict create min $min max $max points [lmap {corner value} $points {
        dict create corner $corner at "" statistic "" value $value
    }]
}

proc worst_corner {row} {
    dict get [::didas::doctables::worst $row] corner
}

proc cell {text label} {
    foreach line [split $text \n] {
        if {[string match "$label  *" $line]} {
            return [string trim [string range $line [string length $label] end]]
        }
    }
    error "no line '$label' in the table"
}

# ---------------------------------------------------------------- snapshot

test doctables-1.1 {the case snapshot reads, with its run and its rows in order} -body {
    set read [::didas::doctables::read_snapshot $snapshot]
    list [dict get $read run cores] [dict keys [dict get $read rows]] \
        [llength [dict get $read rows vref_psrr_ibias points]]
} -result {2 {vref_offset vref_offset_pvt vref_ota_gain supply_current core_area vref_settle_ibias_low vref_psrr_ibias} 6}

test doctables-1.2 {a missing snapshot fails} -body {
    ::didas::doctables::read_snapshot [file join $work none.csv]
} -returnCodes error -match glob -result {doctables: cannot read the results snapshot '*none.csv'}

test doctables-1.3 {a line with a field too few fails and names its line} -body {
    variant short {^supply_current,locked,dc.idd_ua,ss_hot,,,65.8,uA,,80.0,false,met,69.1$} \
        {supply_current,locked,dc.idd_ua,ss_hot,,65.8,uA,,80.0,false,met,69.1}
} -returnCodes error -match glob -result {doctables: line 19 of '*short.csv' has 12 fields, not 13: *}

test doctables-1.4 {a figure that is not a number fails} -body {
    variant word {^(vref_ota_gain,locked,ota.vref_gain_db,tt,,,)74.8,} {\1seventy,}
} -returnCodes error -match glob -result {doctables: line 15 of '*' has the value 'seventy', not a number}

test doctables-1.5 {a row whose lines disagree on a bound fails} -body {
    variant bound {^(supply_current,locked,dc.idd_ua,tt,,,67.0,uA,),80.0,} {\1,81.0,}
} -returnCodes error -match glob -result {doctables: line 19 of '*' gives row 'supply_current' the max '80.0', and an earlier line '81.0'}

test doctables-1.6 {a snapshot that does not name the run's commit fails} -body {
    variant commit {^# commit .*$} {# comment}
} -returnCodes error -match glob -result {doctables: '*' does not name the run's commit}

test doctables-1.7 {a snapshot without its header line fails} -body {
    variant header {^row,group,.*$} {}
} -returnCodes error -match glob -result {doctables: line 9 of '*' is empty}

test doctables-1.8 {a status other than met or missed fails} -body {
    variant status {^(core_area,.*,true,)missed,} {\1unknown,}
} -returnCodes error -match glob -result {doctables: line 21 of '*' has the status 'unknown', not met or missed}

# ---------------------------------------------------------------- worst figure

test doctables-2.1 {a max-bounded row picks the greater of two corners in either order} -body {
    list [worst_corner [row "" 0.49 {a 0.2 b 0.3}]] [worst_corner [row "" 0.49 {b 0.3 a 0.2}]]
} -result {b b}

test doctables-2.2 {a min-bounded row picks the lesser of two corners in either order} -body {
    list [worst_corner [row 60 "" {a 61.0 b 70.0}]] [worst_corner [row 60 "" {b 70.0 a 61.0}]]
} -result {a a}

test doctables-2.3 {a two-sided row picks the larger magnitude in either order and either sign} -body {
    list [worst_corner [row -3 3 {a -2.5 b 2.0}]] [worst_corner [row -3 3 {b 2.0 a -2.5}]] \
         [worst_corner [row -3 3 {a 1.0 b -2.0}]] [worst_corner [row -3 3 {b -2.0 a 1.0}]]
} -result {a a b b}

test doctables-2.4 {a row without figures fails} -body {
    ::didas::doctables::worst [row "" 1 {}]
} -returnCodes error -result {doctables: the row has no figure}

# ---------------------------------------------------------------- results tables

proc line_of {name row} {
    ::didas::doctables::result_line $name $row
}

proc limit_row {value status worst} {
    dict create figure settle.vref_residual_mv unit mV min "" max 0.49 stretch false \
        status $status worst $worst points [list [dict create corner ss_hot at "" statistic "" value $value]]
}

test doctables-3.1 {the locked table holds the worst figure, the corner and the status of each row} -body {
    set read [::didas::doctables::read_snapshot $snapshot]
    set files [::didas::doctables::results_tables $read tests/cases/doctables_snapshot.csv $limits]
    set text [dict get $files results_locked.rst]
    list [cell $text vref_offset] [cell $text supply_current]
} -result [list \
    {VREF_OUT - VREF_IN, 40 samples     -3 to 3 mV  2.600 mV   tt       met} \
    {current from VDD, bias included    <= 80 uA    69.10 uA   ff_cold  met}]

test doctables-3.2 {the sentence before each results table names the run} -body {
    set read [::didas::doctables::read_snapshot $snapshot]
    set text [dict get [::didas::doctables::results_tables $read case.csv $limits] results_own.rst]
    string map {\n " "} $text
} -match glob -result {*The worst figures below come from the sign-off run of commit 0123456 on 2026-12-25 (``signoff run signoff/dual_refbuf.toml -j 2 -v`` on 2 cores).*}

test doctables-3.3 {an IBIAS point shared by a row goes with its figure, a varied one with its corner} -body {
    set read [::didas::doctables::read_snapshot $snapshot]
    set text [dict get [::didas::doctables::results_tables $read case.csv $limits] results_own.rst]
    list [cell $text vref_settle_ibias_low] [cell $text vref_psrr_ibias]
} -result [list \
    {VREF_OUT residual from 2 us, ibias = 0.9u  <= 0.49 mV  0.130 mV   ss_hot                met} \
    {VREF_OUT over VDD at 200 kHz               <= -40 dB   -48.50 dB  ss_hot, ibias = 1.1u  met}]

test doctables-3.20 {the IBIAS table gives the worst figure and corner of each row at each end} -body {
    set read [::didas::doctables::read_snapshot $snapshot]
    set text [dict get [::didas::doctables::results_tables $read case.csv $limits] results_ibias.rst]
    list [cell $text vref_settle_ibias_low] [cell $text vref_psrr_ibias] [regexp {ibias = 0\.9u +ibias = 1\.1u} $text]
} -result [list \
    {<= 0.49 mV  0.130 mV (ss_hot)   -} \
    {<= -40 dB   -50.00 dB (ss_hot)  -48.50 dB (ss_hot)} 1]

test doctables-3.21 {the worst point at one end is picked in either order of two corners} -body {
    set row [dict create figure psrr.vref_200k_db unit dB min "" max -40 stretch false status met worst -45 points [list \
        [dict create corner tt at ibias=0.9u statistic "" value -50] [dict create corner ff_hot at ibias=0.9u statistic "" value -45] \
        [dict create corner tt at ibias=1.1u statistic "" value -44] [dict create corner ff_hot at ibias=1.1u statistic "" value -49]]]
    set split [::didas::doctables::by_condition $row ibias]
    list [dict keys $split] \
         [dict get [::didas::doctables::worst [dict replace $row points [dict get $split 0.9u]]] corner] \
         [dict get [::didas::doctables::worst [dict replace $row points [dict get $split 1.1u]]] corner]
} -result {{0.9u 1.1u} ff_hot tt}

test doctables-3.22 {a snapshot with no row at any IBIAS point fails the IBIAS table} -body {
    set row [dict create figure dc.idd_ua unit uA min "" max 80 stretch false status met worst 70 points [list \
        [dict create corner tt at "" statistic "" value 70]]]
    ::didas::doctables::ends_table [dict create rows [dict create supply_current $row]] supply_current ibias
} -returnCodes error -result {doctables: no row of the snapshot was run at a value of ibias}

test doctables-3.4 {a row of the limits file missing from the snapshot fails} -body {
    set read [variant missing {^vref_ota_gain,.*\n} {}]
    ::didas::doctables::results_tables $read case.csv $limits
} -returnCodes error -result {doctables: row 'vref_ota_gain' of the limits file is missing from the results snapshot}

test doctables-3.5 {a figure in another unit than its wording fails} -body {
    set read [variant unit {,mV,(-3.0,3.0,false,met,-0.14)$} {,V,\1}]
    ::didas::doctables::results_tables $read case.csv $limits
} -returnCodes error -result {doctables: row 'vref_offset_pvt' has unit 'V' in the results snapshot but 'mV' in the limits file}

test doctables-3.6 {an own row in another unit than its figure's wording fails} -body {
    set read [variant own_unit {,mV,(,0.49,false,met,0.13)$} {,uV,\1}]
    ::didas::doctables::results_tables $read case.csv $limits
} -returnCodes error -result {doctables: row 'vref_settle_ibias_low' is in uV, but its figure settle.vref_residual_mv is printed in mV}

test doctables-3.7 {a figure without wording fails} -body {
    set read [variant figure {psrr.vref_200k_db} {psrr.vref_1m_db}]
    ::didas::doctables::results_tables $read case.csv $limits
} -returnCodes error -result {doctables: row 'vref_psrr_ibias' has the figure psrr.vref_1m_db, which has no wording in the results tables}

test doctables-3.8 {a figure just past its limit is unmet, and one on it met} -body {
    list [lindex [line_of edge [limit_row 0.4901 missed 0.4901]] end] \
         [lindex [line_of edge [limit_row 0.49 met 0.49]] end]
} -result {unmet met}

test doctables-3.9 {a status that differs from the sign-off report fails} -body {
    line_of edge [limit_row 0.4901 met 0.4901]
} -returnCodes error -result {doctables: row 'edge' is missed here but met in the sign-off report}

test doctables-3.10 {a worst figure that differs from the sign-off report fails} -body {
    line_of edge [limit_row 0.2 met 0.3]
} -returnCodes error -result {doctables: the worst figure of row 'edge' is 0.2 here but 0.3 in the sign-off report}

test doctables-3.11 {a bound that differs from the limits file fails} -body {
    set read [variant limit {^(vref_ota_gain,locked,ota.vref_gain_db,[^,]*,,,[^,]*,dB,)60.0,} {\155.0,}]
    ::didas::doctables::results_tables $read case.csv $limits
} -returnCodes error -result {doctables: row 'vref_ota_gain' has min '55.0' in the results snapshot but '60.0' in the limits file}

test doctables-3.12 {the summary gives mean and sigma from the 3 sigma bounds, by hand -2.0 and 2.6 mV} -body {
    set read [::didas::doctables::read_snapshot $snapshot]
    set text [dict get [::didas::doctables::results_tables $read case.csv $limits] results_summary.rst]
    string map {\n " "} $text
} -match glob -result {*stretch row core_area is unmet. The 40 samples at tt give a mean of 0.300 mV and a sigma of 0.767 mV for vref_offset,*}

test doctables-3.13 {a unit without a precision fails} -body {
    ::didas::doctables::number 1.0 nF
} -returnCodes error -result {doctables: no precision is set for figures in nF}

test doctables-3.14 {the committed snapshot gives every results table against the limits file} -body {
    set read [::didas::doctables::read_snapshot [file join $root doc results dual_refbuf.csv]]
    set locked [::didas::doctables::configuration [file join $root signoff dual_refbuf.limits.toml]]
    lsort [dict keys [::didas::doctables::results_tables $read doc/results/dual_refbuf.csv $locked]]
} -result {results_ibias.rst results_locked.rst results_own.rst results_stretch.rst results_summary.rst}

test doctables-3.15 {a 3 sigma row at two IBIAS points gives its worst point and a mean and sigma at each} -body {
    set extra [join {
        {vcm_error_ibias,own,dc.vcm_error_mv,tt,ibias=0.9u,3sigma of 40 samples,-1.0,mV,-3.0,3.0,false,met,2.2}
        {vcm_error_ibias,own,dc.vcm_error_mv,tt,ibias=0.9u,3sigma of 40 samples,1.6,mV,-3.0,3.0,false,met,2.2}
        {vcm_error_ibias,own,dc.vcm_error_mv,tt,ibias=1.1u,3sigma of 40 samples,-2.0,mV,-3.0,3.0,false,met,2.2}
        {vcm_error_ibias,own,dc.vcm_error_mv,tt,ibias=1.1u,3sigma of 40 samples,2.2,mV,-3.0,3.0,false,met,2.2}
    } \n]
    set read [variant spread {^(vref_psrr_ibias,own,psrr.vref_200k_db,ff_cold,ibias=1.1u,.*)$} "\\1\n$extra"]
    set files [::didas::doctables::results_tables $read case.csv $limits]
    list [cell [dict get $files results_own.rst] vcm_error_ibias] \
         [string match {*a mean of 0.300 mV and a sigma of 0.433 mV for vcm_error_ibias at ibias = 0.9u, and a mean of 0.100 mV and a sigma of 0.700 mV for vcm_error_ibias at ibias = 1.1u,*} \
              [string map {\n " "} [dict get $files results_summary.rst]]]
} -result {{VCM - VREF_OUT/2, 40 samples               -3 to 3 mV  2.200 mV   tt, ibias = 1.1u      met} 1}

# ---------------------------------------------------------------- configuration and run

test doctables-4.1 {the configuration reader takes inline tables, arrays over lines and # in strings} -body {
    set read [::didas::doctables::configuration [file join $cases doctables_config.toml]]
    set rows [dict get $read rows]
    list [dict get $read include] [llength $rows] [dict get [lindex $rows 0] at] \
        [dict get [lindex $rows 0] about] [dict get [lindex $rows 1] at] [dict get [lindex $rows 1] corners]
} -result {signoff/dual_refbuf.limits.toml 2 {ibias 0.9u} {Residual with # in the text, at 0.9 uA} {ibias {0.9u 1.1u}} {tt ss_hot ff_cold}}

test doctables-4.2 {a line that is not key = value fails} -body {
    ::didas::doctables::configuration [spill [file join $work broken.toml] "\[\[spec\]\]\nname = \"a\"\nfigure\n"]
} -returnCodes error -match glob -result {doctables: line 3 of '*broken.toml' is not 'key = value': 'figure'}

test doctables-4.3 {a value that is no TOML value fails} -body {
    ::didas::doctables::configuration [spill [file join $work value.toml] "\[\[spec\]\]\nname = a\n"]
} -returnCodes error -match glob -result {doctables: line 2 of '*value.toml' holds 'a', not a string, number, truth value, array or table}

test doctables-4.4 {the places of values.csv split into corner, conditions and statistic} -body {
    set corners {tt ss_hot}
    lmap where {tt {ss_hot ibias=0.9u} {tt ibias=1.1u, 3sigma of 40 samples} {tt sample 10001} {the bounding box of dual_refbuf_core}} {
        ::didas::doctables::split_where $where $corners
    }
} -result {{tt {} {}} {ss_hot ibias=0.9u {}} {tt ibias=1.1u {3sigma of 40 samples}} {tt {} {sample 10001}} {layout {} {}}}

test doctables-4.5 {a place with an unknown corner fails} -body {
    ::didas::doctables::split_where {fs_warm} {tt ss_hot}
} -returnCodes error -result {doctables: the place 'fs_warm' names no corner of the run (tt, ss_hot)}

test doctables-4.6 {the cores come from -j, and a command without it fails} -body {
    list [::didas::doctables::cores_of "signoff run signoff/dual_refbuf.toml -j 4 -v"] \
        [catch {::didas::doctables::cores_of "signoff run signoff/dual_refbuf.toml -v"} message] $message
} -result {4 1 {doctables: the command 'signoff run signoff/dual_refbuf.toml -v' names no -j, so the cores of the run are not known}}

test doctables-4.7 {the bounds of a sign-off text are read on either side} -body {
    lmap text {{-2.3 mV (at least -3, at most 3) at tt} {71.4 dB (at least 60) at sf_hot} {0.11 mV (at most 0.49) at ff_cold}} {
        ::didas::doctables::reported_bounds $text
    }
} -result {{min -3 max 3} {min 60 max {}} {min {} max 0.49}}

# A project of one tracked bench and the case configuration, with a run
# of it in build/signoff/dual_refbuf, in a git repository of its own.
set project [file join $work project]
set run     [file join $project build signoff dual_refbuf]
set command "signoff run signoff/dual_refbuf.toml -j 2 -v"

proc make_project {} {
    global project run cases
    file delete -force $project
    spill [file join $project signoff dual_refbuf.toml] [slurp [file join $cases doctables_config.toml]]
    spill [file join $project signoff dual_refbuf.limits.toml] [slurp [file join $cases doctables_limits.toml]]
    spill [file join $project benches dc.sp] "* dc bench\n.end\n"
    exec git -C $project init -q
    exec git -C $project add -A
    exec git -C $project -c user.name=tests -c user.email=tests@localhost commit -q -m "case project"
    spill [file join $run spec values.csv] [string map {\n \r\n} [slurp [file join $cases doctables_values.csv]]]
    write_report {}
}

# A report of the run; changes is a list of keys and values of report.json
proc write_report {changes} {
    global project run
    set hash [::sha2::sha256 -hex -file [file join $project benches dc.sp]]
    set values [dict create verdict "\"PASS\"" not_run {[]} inputs "{\"benches/dc.sp\": \"$hash\"}"]
    set values [dict merge $values $changes]
    set items {}
    foreach {name text} {
        vref_offset {"-2.0 mV (at least -3, at most 3) at tt, 3sigma of 40 samples"}
        vref_offset_pvt {"-0.14 mV (at least -3, at most 3) at ss_hot"}
        vref_ota_gain {"71.4 dB (at least 60) at ss_hot"}
        supply_current {"69.1 uA (at most 80) at ff_cold"}
        vref_settle_ibias_low {"0.13 mV (at most 0.49) at ss_hot ibias=0.9u"}
        vref_psrr_ibias {"-48.5 dB (at most -40) at ss_hot ibias=1.1u"}
    } {
        lappend items "{\"name\": \"$name\", \"status\": \"pass\", \"text\": $text}"
    }
    set note {"stretch row core_area, missed: 277131.3 um2 (at most 100000) at the bounding box of dual_refbuf_core"}
    set figures {"spec.vref_offset": 2.6, "spec.vref_offset_pvt": -0.14, "spec.vref_ota_gain": 71.4,
        "spec.supply_current": 69.1, "spec.core_area": 277131.27, "spec.vref_settle_ibias_low": 0.13,
        "spec.vref_psrr_ibias": -48.5}
    spill [file join $run report.json] "{\"version\": \"1\", \"name\": \"dual_refbuf\", \"verdict\": [dict get $values verdict],
 \"not_run\": [dict get $values not_run], \"figures\": {$figures},
 \"checks\": {\"spec\": {\"status\": \"pass\", \"items\": \[[join $items ,]\], \"notes\": \[$note\]}},
 \"inputs\": [dict get $values inputs]}\n"
}

test doctables-4.8 {a whole run of a clean checkout gives the case snapshot, with its commit} -setup {
    make_project
} -body {
    set text [::didas::doctables::snapshot $run $command snapshot.csv]
    set commit [string trim [exec git -C $project rev-parse HEAD]]
    set lines [lmap line [split $text \n] { expr {[string match "#*" $line] ? [continue] : $line} }]
    set expected [lmap line [split [slurp $snapshot] \n] { expr {[string match "#*" $line] ? [continue] : $line} }]
    list [expr {$lines eq $expected}] [regexp "\n# commit  $commit\n" $text] [regexp "\n# cores   2\n" $text]
} -result {1 1 1}

test doctables-4.9 {a run whose tracked input has changed since fails} -setup {
    make_project
    spill [file join $project benches dc.sp] "* dc bench, changed\n.end\n"
} -body {
    ::didas::doctables::snapshot $run $command snapshot.csv
} -returnCodes error -match glob -result {doctables: the run is not of the commit of '*project': benches/dc.sp, files with uncommitted changes differ}

test doctables-4.10 {a partial run fails} -setup {
    make_project
    write_report {verdict "\"PARTIAL\"" not_run {["drc", "lvs"]}}
} -body {
    ::didas::doctables::snapshot $run $command snapshot.csv
} -returnCodes error -match glob -result {doctables: the sign-off run of '*' left out drc, lvs; a snapshot needs a whole run}

test doctables-4.11 {a row of the configuration without figures in the run fails} -setup {
    make_project
    set text [slurp [file join $run spec values.csv]]
    spill [file join $run spec values.csv] [regsub -all -line {^vref_ota_gain,.*\n} $text ""]
} -body {
    ::didas::doctables::snapshot $run $command snapshot.csv
} -returnCodes error -result {doctables: row 'vref_ota_gain' has no figure in the run}

test doctables-4.12 {a figure simulated on the schematic fails} -setup {
    make_project
    set text [slurp [file join $run spec values.csv]]
    spill [file join $run spec values.csv] [regsub -line {^(supply_current,tt,.*),layout} $text {\1,schematic}]
} -body {
    ::didas::doctables::snapshot $run $command snapshot.csv
} -returnCodes error -result {doctables: row 'supply_current' was simulated on the schematic netlist, not the extracted layout}

test doctables-4.13 {a bound of the configuration that the report does not give fails} -setup {
    make_project
    set path [file join $project signoff dual_refbuf.toml]
    spill $path [string map {"max    = 0.49" "max    = 0.5"} [slurp $path]]
    exec git -C $project -c user.name=tests -c user.email=tests@localhost commit -q -a -m "other bound"
} -body {
    ::didas::doctables::snapshot $run $command snapshot.csv
} -returnCodes error -result {doctables: row 'vref_settle_ibias_low' has other bounds in the configuration than in the sign-off report}

test doctables-4.14 {a missing report fails} -setup {
    make_project
    file delete [file join $run report.json]
} -body {
    ::didas::doctables::snapshot $run $command snapshot.csv
} -returnCodes error -match glob -result {doctables: cannot read the sign-off report '*report.json'}

# ---------------------------------------------------------------- sizing tables

proc divider_of {path} {
    global card
    ::didas::doctables::divider_table [::didas::sizing::read $path] $card
}

test doctables-5.1 {the divider table of the Didas case gives 26 segments a half and k = 13 / 4} -body {
    set text [divider_of [file join $cases sizing_didas.tcl]]
    list [cell $text "segments a half"] [cell $text "matching load"] [cell $text "k, units of N4 over N3"]
} -result {26 {16 segments} {13 / 4}}

test doctables-5.2 {the divider table of the first cut gives 36 segments a half and k = 18 / 2} -body {
    set text [divider_of [file join $cases sizing_first_cut.tcl]]
    list [cell $text "segments a half"] [cell $text "matching load"] [cell $text "k, units of N4 over N3"]
} -result {36 {8 segments} {18 / 2}}

test doctables-5.3 {a VREF stage whose N4 over N3 differs from N2 over N1 fails} -body {
    set sizing [::didas::sizing::read [file join $cases sizing_didas.tcl]]
    dict set sizing stages refbuf_stage_vref devices n4 fingers 12
    ::didas::doctables::divider_table $sizing $card
} -returnCodes error -result {doctables: k of the VREF stage is 12 / 4 from N4 over N3 but 13 / 4 from N2 over N1}

test doctables-5.4 {k and the segment count of the built tables equal the instances of the built netlists} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    set text [::didas::doctables::divider_table $sizing $card]
    set stage [slurp [file join $root build xschem refbuf_stage_vref.spice]]
    set divider [slurp [file join $root build xschem refbuf_divider.spice]]
    set n4 [regexp -all -line {^XN4_\d+ } $stage]
    set n3 [regexp -all -line {^XN3_\d+ } $stage]
    set upper [regexp -all -line {^XRUPPER_\d+ } $divider]
    set lower [regexp -all -line {^XRLOWER_\d+ } $divider]
    list [expr {[cell $text "k, units of N4 over N3"] eq "$n4 / $n3"}] \
         [expr {[cell $text "segments a half"] == $upper && $upper == $lower}] [expr {$n3 > 0}]
} -result {1 1 1}

test doctables-5.5 {the divider resistance lies within 10 % of 2 kohm a square over the drawn squares} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    set divider [dict get $sizing core divider]
    set hand [expr {2000.0 * 2 * [dict get $divider segments] * [dict get $divider l] / [dict get $divider w]}]
    regexp {^([0-9.]+) Mohm$} [cell [::didas::doctables::divider_table $sizing $card] \
                                   "resistance of both halves, nom, 27 C"] -> table
    expr {abs($table * 1e6 / $hand - 1) < 0.10}
} -result 1

test doctables-5.6 {a decoupling array of 56 fingers reads 101.8 pF at tt, by hand 56 x 2 fF/um2 x 30.15 um x 30.15 um} -body {
    set sizing [::didas::sizing::read [file join $cases sizing_didas.tcl]]
    dict set sizing decoupling vref_out {model cap_mim_m3_1 w 30.0 l 30.0 fingers 56}
    set hand [format "%.1f pF" [expr {56 * 2.0e-15 * 30.15 * 30.15 * 1e12}]]
    set line [cell [::didas::doctables::capacitors_table $sizing] "decoupling of VREF_OUT"]
    list $hand [lindex [regexp -inline {30.00 x 30.00  (\S+ pF)} $line] 1]
} -result {{101.8 pF} {101.8 pF}}

test doctables-5.7 {a stage without a gate line filter is written as none} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    dict unset sizing stages refbuf_stage_vref devices filter
    set text [::didas::doctables::filters_table $sizing $card {refbuf_stage_vcm {2.92 54.6}}]
    list [cell $text refbuf_stage_vref] [lindex [cell $text refbuf_stage_vcm] end-1]
} -result {{none               -         -       -       -             -} 54.6}

test doctables-5.9 {a filter without a pole in the report fails} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    ::didas::doctables::filters_table $sizing $card {refbuf_stage_vcm {2.92 54.6}}
} -returnCodes error -result {doctables: the sizing report gives no pole of the filter of refbuf_stage_vref}

test doctables-5.8 {the table of a stage holds every device of the sizing, N4 with its fingers} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    set text [::didas::doctables::stage_table $sizing refbuf_stage_vref]
    set devices [dict get $sizing stages refbuf_stage_vref devices]
    list [expr {[lindex [cell $text n4] end] == [dict get $devices n4 fingers]}] \
         [expr {[llength [split $text \n]] - 4 == [dict size $devices]}]
} -result {1 1}

# ---------------------------------------------------------------- sizing report

set report_path [file join $root build didas size.txt]
set report [::didas::doctables::report_blocks [slurp $report_path] size.txt]

proc report_case {text} {
    ::didas::doctables::report_blocks $text case.txt
}

test doctables-6.1 {the sigma of each output in the offset table is the root sum of squares of its terms} -body {
    set text [::didas::doctables::offset_table $report size.txt]
    set result {}
    foreach column {1 2} terms {
        {{input pair} {NMOS load mirror} {PMOS output mirror} {followers N1 and N2} {sinks N3 and N4}}
        {{input pair} {NMOS load mirror} {PMOS output mirror} {followers N1 and N2} {sinks N3 and N4}
         {divider halves} {half of the VREF follower terms}}
    } {
        set sum 0.0
        foreach term $terms {
            set sum [expr {$sum + [lindex [cell $text $term] [expr {$column - 1}]] ** 2}]
        }
        lappend result [expr {abs(sqrt($sum) - [lindex [cell $text sigma] [expr {$column - 1}]]) < 0.002}]
    }
    set result
} -result {1 1}

test doctables-6.2 {the current budget's branches sum to its total} -body {
    set text [::didas::doctables::current_table $report size.txt]
    set sum 0.0
    foreach line [lrange [split $text \n] 3 end-1] {
        if {[lindex $line 0] ne "total"} { set sum [expr {$sum + [lindex $line end]}] }
    }
    expr {abs($sum - [cell $text total]) < 0.15}
} -result 1

test doctables-6.3 {a term of one output only follows the term before it} -body {
    set blocks [report_case "Offset split of VREF, x\n  a    1.000\n  sigma    2.000\n\nOffset split of VCM, x\n  a    1.500\n  b    0.500\n  sigma    1.600\n"]
    ::didas::doctables::offset_table $blocks case.txt
} -result [join {
    {=====  ========  =====}
    {Term   VREF_OUT  VCM}
    {=====  ========  =====}
    {a      1.000     1.500}
    {b      -         0.500}
    {sigma  2.000     1.600}
    {=====  ========  =====}} \n]

test doctables-6.4 {a report without a current budget fails} -body {
    ::didas::doctables::current_table [report_case "Offset split of VREF, x\n  a    1.000\n"] case.txt
} -returnCodes error -result {doctables: 'case.txt' has 0 blocks 'Current budget *', not one}

test doctables-6.5 {a line of a block without a figure fails} -body {
    ::didas::doctables::current_table [report_case "Current budget (uA)\n  VREF follower N2    fifteen\n"] case.txt
} -returnCodes error -result {doctables: 'case.txt' has the line 'VREF follower N2    fifteen', not a label and a figure}

test doctables-6.6 {a report whose filter differs from the sizing file fails} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    set length [dict get $sizing stages refbuf_stage_vref devices filter l]
    set fingers [dict get $sizing stages refbuf_stage_vref devices filter fingers]
    set blocks [report_case [format "Gate line filter of N3 and N4 (x)\n  VREF  %d segments of res_xhigh_po_0p35, %.2f um long: 1.000 Mohm\n" \
                                 [expr {$fingers + 1}] $length]]
    ::didas::doctables::filter_poles $blocks case.txt $sizing
} -returnCodes error -match glob -result {doctables: 'case.txt' gives the filter of refbuf_stage_vref as * um of res_xhigh_po_0p35, the sizing file otherwise}

test doctables-6.7 {the poles of the built report go with their stages} -body {
    set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
    lsort [dict keys [::didas::doctables::filter_poles $report size.txt $sizing]]
} -result {refbuf_stage_vcm refbuf_stage_vref}

cleanupTests
