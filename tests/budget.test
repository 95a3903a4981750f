# =============================================================================
# budget.test  Didas budget, datasheet reader and limits reader
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work      [file join $root build tests budget]
set cases     [file join $root tests cases]
set datasheet [file join $root cace dual_refbuf.yaml]
set study     [file join $cases study_budget.yaml]
set limits    [file join $root signoff dual_refbuf.limits.toml]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- running
# Runs didas budget on a file and returns the exit status, the printed
# report and the error text.  With a name, the report is also asked for in
# a file of that name, whose existence is returned too.

proc didas_budget {path {name ""}} {
    global root work
    set arguments [list budget $path]
    set target ""
    if {$name ne ""} {
        set target [file join $work $name.txt]
        file delete -force $target
        lappend arguments -o $target
    }
    set status 0
    set printed [file join $work printed.txt]
    set errors  [file join $work errors.txt]
    if {[catch {exec [info nameofexecutable] [file join $root bin didas] {*}$arguments > $printed 2> $errors} \
             message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set texts {}
    foreach path [list $printed $errors] {
        set channel [open $path r]
        lappend texts [string trim [read $channel]]
        close $channel
    }
    return [list $status {*}$texts [expr {$target ne "" && [file exists $target]}]]
}

# A copy of a datasheet with each {old new} replaced once; fails if an old
# text is not found, so that a case cannot test the original by mistake.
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

# What didas budget must give for a refused datasheet: exit status 1, no
# report, one line naming the file, and no output file.
proc refusal {path text} {
    list 1 {} "datasheet '$path': $text" 0
}

# The same for a variant of the given name.
proc refused {name text} {
    global work
    refusal [file join $work $name.yaml] $text
}

# The two figures of a report line, VREF_OUT then VCM.
proc row {report label} {
    foreach line [split $report \n] {
        if {[string match "$label *" $line]} {
            set rest [string trim [string range $line [string length $label] end]]
            return [regexp -all -inline {\S+ \S+} $rest]
        }
    }
    error "no line '$label' in the report"
}

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# ---------------------------------------------------------------- the study's case
# The five figures of the study, as tests/fixtures/study_budget.txt gives
# them, must stand on their lines of the report.

set labels {
    slew     "slew current, 10 % of the window"
    fug      "unity-gain frequency, f_ug rule"
    half_lsb "decoupling for half-LSB droop"
}

proc fixture {} {
    global root
    set channel [open [file join $root tests fixtures study_budget.txt] r]
    set result {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\w+)\s+(vref|vcm)\s+(\S+ \S+)\s*$} $line -> quantity output figure]} {
            lappend result $quantity $output $figure
        }
    }
    close $channel
    return $result
}

test budget-1.1 {the fixture holds the study's five figures} -body {
    llength [fixture]
} -result 15

# The study's case lists no kit and no corner, so it has settling figures
# but no current budget.
test budget-1.2 {the settling budget of the study gives its five figures} -body {
    set budget [::didas::budget::settling [::didas::datasheet::read $study]]
    set report [::didas::budget::settling_text $budget $study]
    set misses {}
    foreach {quantity output figure} [fixture] {
        set figures [row $report [dict get $labels $quantity]]
        set printed [lindex $figures [expr {$output eq "vref" ? 0 : 1}]]
        if {$printed ne $figure} { lappend misses "$quantity $output: $printed, not $figure" }
    }
    set misses
} -result {}

# The five figures as didas budget prints them, and the figures that a
# report file of the same run holds.
proc study_misses {report} {
    global labels
    set misses {}
    foreach {quantity output figure} [fixture] {
        set printed [lindex [row $report [dict get $labels $quantity]] [expr {$output eq "vref" ? 0 : 1}]]
        if {$printed ne $figure} { lappend misses "$quantity $output: $printed, not $figure" }
    }
    return $misses
}

test budget-1.3 {didas budget prints the study's five figures and exits 0} -body {
    lassign [didas_budget $study study] status report errors written
    set channel [open [file join $work study.txt] r]
    set filed [string trim [read $channel]]
    close $channel
    list $status [study_misses $report] [lindex [split $report \n] end] $errors $written \
         [expr {$filed eq $report}]
} -result [list 0 {} "The current budget is not made, because the datasheet names no kit (key 'PDK') and no process corner (condition 'corner')." {} 1 1]

test budget-1.4 {the study's case with a kit but no corner names the missing corner} -body {
    lassign [didas_budget [variant study_kit $study {{cace_format: 5.2} {PDK: sky130A
cace_format: 5.2}}]] status report errors
    list $status [study_misses $report] [lindex [split $report \n] end] $errors
} -result [list 0 {} "The current budget is not made, because the datasheet names no process corner (condition 'corner')." {}]

test budget-1.5 {the study's case with corners but no kit names the missing kit} -body {
    lassign [didas_budget [variant study_corners $study {{default_conditions:
} {default_conditions:
  corner:
    enumerate: [tt, ss]
}}]] status report errors
    list $status [study_misses $report] [lindex [split $report \n] end] $errors
} -result [list 0 {} "The current budget is not made, because the datasheet names no kit (key 'PDK')." {}]

# A supply_current limit needs the current budget, and so the kit and the
# corners.
set study_supply [file join $cases datasheet_supply_no_corner.yaml]

test budget-1.6 {a supply_current limit without kit or corner is refused} -body {
    lrange [didas_budget $study_supply supply_no_corner] 0 3
} -result [refusal $study_supply "key 'PDK' is missing, so corners cannot be checked"]

test budget-1.7 {a supply_current limit with a kit but no corner is refused} -body {
    lrange [didas_budget [variant supply_kit $study_supply {{cace_format: 5.2} {PDK: sky130A
cace_format: 5.2}}] supply_kit] 0 3
} -result [refused supply_kit "condition 'corner' is missing"]

test budget-1.8 {the make target's call writes the current budget too} -body {
    lassign [didas_budget $datasheet buffer] status report errors written
    set channel [open [file join $work buffer.txt] r]
    set filed [read $channel]
    close $channel
    list $status $written [string match "*Current budget at ss, 125 C*against the supply_current limit of 80 uA*" $filed]
} -result {0 1 1}

# ---------------------------------------------------------------- the buffer
# Hand figures: 5.12 pF at 0 V onto 100 pF from 1.0 V shares
# 1.0 x 5.12 / 105.12 = 48.71 mV, and f_ug = ln(2^11) / (2 pi 0.9 2 us) =
# 674.2 kHz.

lassign [didas_budget $datasheet] status report

test budget-2.1 {the buffer's budget is printed} -body {
    set status
} -result 0

test budget-2.2 {the VREF_OUT droop agrees with charge sharing within 0.5 %} -body {
    set droop [dict get [::didas::budget::compute [::didas::datasheet::read $datasheet]] vref droop]
    list [lindex [row $report "droop on the decoupling"] 0] \
         [near $droop [expr {1.0 * 5.12 / 105.12}] 0.005]
} -result {{48.7 mV} 1}

test budget-2.3 {f_ug agrees with the hand figure within 0.5 %} -body {
    set fug [dict get [::didas::budget::compute [::didas::datasheet::read $datasheet]] vref fug]
    list [lindex [row $report "unity-gain frequency, f_ug rule"] 0] \
         [near $fug [expr {11 * log(2) / (2 * acos(-1) * 0.9 * 2e-6)}] 0.005]
} -result {{674 kHz} 1}

test budget-2.4 {the rest of the table of the architecture} -body {
    list [row $report "worst load charge"] [row $report "droop on the decoupling"] \
         [row $report "slew current, 10 % of the window"] [row $report "output gm, f_ug rule"] \
         [row $report "decoupling for half-LSB droop"]
} -result {{{5.12 pC} {2.56 pC}} {{48.7 mV} {24.4 mV}} {{25.6 uA} {12.8 uA}} {{445 uS} {445 uS}} {{10.5 nF} {5.24 nF}}}

# A follower at IC 0.3 and 125 C has gm/ID = 2 / (1.3 UT (1 + sqrt 2.2)) with
# UT = 34.31 mV, 18.05 /V, so 445.3 uS takes 24.67 uA.  The design review's
# 81.4 uA at the f_ug rule is 2 x 24.7 + 5 + 2 x 11.5 + 4.
test budget-2.5 {the current budget at ss and 125 C against the hand figures} -body {
    set budget [::didas::budget::compute [::didas::datasheet::read $datasheet]]
    set current [dict get $budget current]
    set ut [expr {1.380649e-23 * 398.15 / 1.602176634e-19}]
    set gmid [expr {2.0 / (1.3 * $ut * (1.0 + sqrt(2.2)))}]
    set follower [expr {[dict get $budget vref gm] / $gmid}]
    list [near $follower 24.67e-6 0.005] [near [dict get $current rule] 81.4e-6 0.005] \
         [expr {[dict get $current total] < [dict get $current limit]}] \
         [string match "*at the f_ug rule: 81.4 uA, over by*" $report]
} -result {1 1 1 1}

# ---------------------------------------------------------------- greatest of unequal values

test budget-3.1 {the larger VCM step comes first or second} -body {
    set first  [variant step_first $datasheet {{enumerate: [0.0, 1.0]} {enumerate: [0.1, 0.8]}}]
    set second [variant step_second $datasheet {{enumerate: [0.0, 1.0]} {enumerate: [0.8, 0.1]}}]
    list [lindex [row [lindex [didas_budget $first] 1] "largest step"] 1] \
         [lindex [row [lindex [didas_budget $second] 1] "largest step"] 1]
} -result {{400 mV} {400 mV}}

# The minimum, typical and maximum of a condition stand in order, so the
# temperatures come in either order as a list.
test budget-3.2 {the hottest temperature is picked in either order} -body {
    set first [variant hot_first $datasheet {{minimum: -40
    typical: 27
    maximum: 125} {enumerate: [125, 27, -40]}}]
    set last [variant hot_last $datasheet {{minimum: -40
    typical: 27
    maximum: 125} {enumerate: [-40, 27, 125]}}]
    list [dict get [::didas::budget::compute [::didas::datasheet::read $first]] current temperature] \
         [dict get [::didas::budget::compute [::didas::datasheet::read $last]] current temperature]
} -result {125.0 125.0}

test budget-3.3 {the largest of a list, in any order} -body {
    list [::didas::measure::largest {1 3 2}] [::didas::measure::largest {3 1 2}] [::didas::measure::largest {1 2 3}]
} -result {3 3 3}

# ---------------------------------------------------------------- limits of the inputs

test budget-4.1 {24 bits pass and 25 fail} -body {
    set pass [variant bits24 $datasheet {{unit: bit
    typical: 10} {unit: bit
    typical: 24}}]
    set fail [variant bits25 $datasheet {{unit: bit
    typical: 10} {unit: bit
    typical: 25}}]
    list [lindex [didas_budget $pass] 0] [lrange [didas_budget $fail bits25] 0 3]
} -result [list 0 [refused bits25 "condition 'resolution' is 25, outside 1 to 24"]]

test budget-4.2 {1 bit passes and 0 fail} -body {
    set pass [variant bits1 $datasheet {{unit: bit
    typical: 10} {unit: bit
    typical: 1}}]
    set fail [variant bits0 $datasheet {{unit: bit
    typical: 10} {unit: bit
    typical: 0}}]
    list [lindex [didas_budget $pass] 0] [lrange [didas_budget $fail bits0] 0 3]
} -result [list 0 [refused bits0 "condition 'resolution' is 0, outside 1 to 24"]]

test budget-4.3 {a zero or negative capacitance fails, a small one passes} -body {
    set small [variant cap_small $datasheet {{typical: 100} {typical: 0.001}}]
    set zero  [variant cap_zero $datasheet {{typical: 100} {typical: 0}}]
    set minus [variant cap_minus $datasheet {{typical: 10
  vref_load_units} {typical: -10
  vref_load_units}}]
    list [lindex [didas_budget $small] 0] [lrange [didas_budget $zero cap_zero] 0 3] \
         [lrange [didas_budget $minus cap_minus] 0 3]
} -result [list 0 [refused cap_zero "condition 'decoupling' must be above zero, not 0 pF"] \
                 [refused cap_minus "condition 'dac_unit_cap' must be above zero, not -10 fF"]]

test budget-4.4 {a zero or negative time fails, a short one passes} -body {
    set short [variant time_short $datasheet {{typical: 2
  resolution} {typical: 0.001
  resolution}}]
    set zero  [variant time_zero $datasheet {{typical: 2
  resolution} {typical: 0
  resolution}}]
    set minus [variant time_minus $datasheet {{typical: 2
  resolution} {typical: -2
  resolution}}]
    list [lindex [didas_budget $short] 0] [lrange [didas_budget $zero time_zero] 0 3] \
         [lrange [didas_budget $minus time_minus] 0 3]
} -result [list 0 [refused time_zero "condition 'settle_time' must be above zero, not 0 us"] \
                 [refused time_minus "condition 'settle_time' must be above zero, not -2 us"]]

test budget-4.5 {a precharge level equal to the output level everywhere leaves no step} -body {
    lrange [didas_budget [variant no_step $datasheet {{enumerate: [0.0]} {enumerate: [1.0]}}] no_step] 0 3
} -result [refused no_step "condition 'vref_precharge' leaves the load no step"]

# ---------------------------------------------------------------- bad input

test budget-5.1 {a missing file fails} -body {
    lrange [didas_budget [file join $work none.yaml] missing] 0 3
} -result [refused none "the file cannot be read"]

test budget-5.2 {garbled YAML fails} -body {
    set path [variant garbled $datasheet {{description: Buffered} {description: "Buffered}}]
    lrange [didas_budget $path garbled] 0 3
} -match glob -result [refused garbled "the file is not valid YAML (*)"]

test budget-5.3 {a file that parses to no datasheet fails} -body {
    set path [file join $work scrap.yaml]
    set channel [open $path w]
    puts $channel "name: \["
    close $channel
    lrange [didas_budget $path scrap] 0 3
} -result [refusal [file join $work scrap.yaml] "key 'default_conditions' is missing"]

test budget-5.4 {a missing key is named} -body {
    lrange [didas_budget [variant no_key $datasheet {{  settle_time:} {  settle_span:}}] no_key] 0 3
} -result [refused no_key "condition 'settle_time' is missing"]

test budget-5.5 {a value that is not a number is named} -body {
    lrange [didas_budget [variant text $datasheet {{typical: 10
  vref_load_units} {typical: ten
  vref_load_units}}] text] 0 3
} -result [refused text "condition 'dac_unit_cap' holds 'ten', not a number"]

test budget-5.6 {a corner that is not in the kit is named} -body {
    lrange [didas_budget [variant nokit $datasheet {{[tt, ss, ff, sf, fs]} {[tt, ss, nokit]}}] nokit] 0 3
} -result [refused nokit "condition 'corner' names 'nokit', which is not a corner of sky130A"]

test budget-5.7 {a kit that is not on this machine is named} -body {
    lrange [didas_budget [variant kit $datasheet {{PDK: sky130A} {PDK: nokit}}] kit] 0 3
} -result [refused kit "key 'PDK' names 'nokit', which is not a kit on this machine"]

test budget-5.8 {an unknown unit is named} -body {
    lrange [didas_budget [variant unit $datasheet {{unit: fF} {unit: fX}}] unit] 0 3
} -result [refused unit "condition 'dac_unit_cap' has the unknown unit 'fX'"]

test budget-5.9 {a good datasheet writes its report with -o} -body {
    lassign [didas_budget $datasheet good] status output message written
    list $status $written
} -result {0 1}

test budget-5.10 {a missing supply_current limit stops the current budget} -body {
    lrange [didas_budget [variant no_limit $datasheet {{  supply_current:} {  supply_draw:}}] no_limit] 0 3
} -result [refused no_limit "parameter 'supply_current' is missing"]

# ---------------------------------------------------------------- garbled datasheets
# Each garbled case is refused with exit status 1 and one line that names
# the file, the key and the bad value, and leaves no report behind.

set supply_block "idd_ua:\n        maximum:\n          value: 80.0\n          fail: true"

test budget-8.1 {conditions given as a list are refused} -body {
    set path [file join $cases datasheet_conditions_list.yaml]
    lrange [didas_budget $path conditions_list] 0 3
} -result [refusal [file join $cases datasheet_conditions_list.yaml] \
               "key 'default_conditions' is the list \[a, b, c\], not a table"]

test budget-8.2 {parameters given as a number are refused} -body {
    set path [file join $cases datasheet_parameters_word.yaml]
    lrange [didas_budget $path parameters_word] 0 3
} -result [refusal [file join $cases datasheet_parameters_word.yaml] \
               "key 'parameters' is '5', not a table"]

test budget-8.3 {a spec given as a word is refused} -body {
    set path [file join $cases datasheet_spec_word.yaml]
    lrange [didas_budget $path spec_word] 0 3
} -result [refusal [file join $cases datasheet_spec_word.yaml] \
               "key 'spec' of parameter 'supply_current' is 'tight', not a table"]

test budget-8.4 {a supply_current without a unit is refused} -body {
    set path [variant no_unit $datasheet {{description: Total current from VDD, bias included
    unit: uA} {description: Total current from VDD, bias included}}]
    lrange [didas_budget $path no_unit] 0 3
} -result [refused no_unit "parameter 'supply_current' has no unit"]

test budget-8.5 {a supply_current with only a minimum is refused} -body {
    set path [variant only_minimum $datasheet [list $supply_block [string map {maximum minimum} $supply_block]]]
    lrange [didas_budget $path only_minimum] 0 3
} -result [refused only_minimum "parameter 'supply_current' has no maximum"]

test budget-8.6 {a supply_current maximum of -80 uA is refused} -body {
    set path [variant minus_limit $datasheet [list $supply_block [string map {80.0 -80.0} $supply_block]]]
    lrange [didas_budget $path minus_limit] 0 3
} -result [refused minus_limit "parameter 'supply_current' has the maximum -80.0 uA, which is not above zero"]

test budget-8.7 {a supply_current maximum of 0 is refused and one of 0.001 uA passes} -body {
    set zero  [variant zero_limit $datasheet [list $supply_block [string map {80.0 0.0} $supply_block]]]
    set small [variant small_limit $datasheet [list $supply_block [string map {80.0 0.001} $supply_block]]]
    lassign [didas_budget $small] status report
    list [lrange [didas_budget $zero zero_limit] 0 3] $status \
         [string match "*supply_current limit of 1 nA: over by*" $report]
} -result [list [refused zero_limit "parameter 'supply_current' has the maximum 0.0 uA, which is not above zero"] 0 1]

test budget-8.8 {a bound given as a bare number is refused} -body {
    set path [variant bare_bound $datasheet [list $supply_block "idd_ua:\n        maximum: 80.0"]]
    lrange [didas_budget $path bare_bound] 0 3
} -result [refused bare_bound "the maximum of parameter 'supply_current' is '80.0', not a table"]

test budget-8.9 {a bound without a value is refused} -body {
    set path [variant no_value $datasheet [list $supply_block "idd_ua:\n        maximum:\n          fail: true"]]
    lrange [didas_budget $path no_value] 0 3
} -result [refused no_value "the maximum of parameter 'supply_current' has no value"]

test budget-8.10 {two metrics that both give the supply_current maximum are refused} -body {
    set path [variant two_metrics $datasheet [list $supply_block \
        "$supply_block\n      idd_peak_ua:\n        maximum:\n          value: 90.0\n          fail: true"]]
    lrange [didas_budget $path two_metrics] 0 3
} -result [refused two_metrics "parameter 'supply_current' gives a maximum in 2 metrics (80.0, 90.0)"]

test budget-8.11 {an output under a plain file is refused before any work} -body {
    set plain [file join $work plain.txt]
    set channel [open $plain w]
    close $channel
    set target [file join $plain out.txt]
    set message "didas budget: -o '$target' cannot be written, because '$plain' is not a writable folder"
    set printed [file join $work printed.txt]
    set results {}
    foreach path [list $datasheet [file join $work none.yaml]] {
        set status [catch {exec [info nameofexecutable] [file join $root bin didas] budget $path -o $target \
                               > $printed} output]
        set channel [open $printed r]
        set report [read $channel]
        close $channel
        lappend results [list $status [expr {$output eq $message}] $report [file exists $target]]
    }
    set results
} -result {{1 1 {} 0} {1 1 {} 0}}

set no_corner {{  corner:
    display: Corner
    description: Process corner
    enumerate: [tt, ss, ff, sf, fs]
} {}}

test budget-8.12 {didas budget refuses a datasheet without a corner} -body {
    lrange [didas_budget [variant no_corner $datasheet $no_corner] no_corner] 0 3
} -result [refused no_corner "condition 'corner' is missing"]

test budget-8.13 {didas size refuses a datasheet without a corner and writes no sizing} -body {
    set path [variant size_no_corner $datasheet $no_corner]
    set sizing [file join $work size_no_corner.tcl]
    set status [catch {exec [info nameofexecutable] [file join $root bin didas] size $path -o $sizing \
                           -tables [file join $root build didas tables] \
                           -pelgrom [file join $root build didas pelgrom coefficients.tcl]} output]
    list $status $output [file exists $sizing]
} -result [list 1 "datasheet '[file join $work size_no_corner.yaml]': condition 'corner' is missing" 0]

test budget-8.14 {the limits of the sizing name a parameter without a unit} -body {
    set path [variant offset_no_unit $datasheet {{VREF_IN, mean and 3 sigma of 40 mismatch samples
    unit: mV} {VREF_IN, mean and 3 sigma of 40 mismatch samples}}]
    ::didas::size::limit [::didas::datasheet::read $path] vref_offset maximum
} -returnCodes error -result "datasheet '[file join $work offset_no_unit.yaml]': parameter 'vref_offset' has no unit"

test budget-8.15 {the limits of the sizing name a missing bound} -body {
    ::didas::size::limit [::didas::datasheet::read $datasheet] vref_settle minimum
} -returnCodes error -result "datasheet '$datasheet': parameter 'vref_settle' has no minimum"

# ---------------------------------------------------------------- the datasheet against the locked limits
# Every row of the limits file is a parameter of the same name, whose spec
# is the figure after the bench name with the same bounds, and fail: false
# exactly for a stretch row; and the datasheet holds no other parameter.

proc compare {sheet rows} {
    set specs {}
    foreach spec [::didas::datasheet::specs $sheet] {
        lassign $spec name metric minimum maximum fail
        dict set specs $name [list $metric $minimum $maximum $fail]
    }
    set misses {}
    foreach row $rows {
        set name [dict get $row name]
        if {![dict exists $specs $name]} {
            lappend misses "$name: not in the datasheet"
            continue
        }
        lassign [dict get $specs $name] metric minimum maximum fail
        set figure [lindex [split [dict get $row figure] .] end]
        if {$figure eq "area_um2"} { set figure area }
        if {$metric ne $figure} { lappend misses "$name: metric $metric, not $figure" }
        foreach {key bound} [list min $minimum max $maximum] {
            set locked [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
            if {($locked eq "") != ($bound eq "") || ($locked ne "" && $locked != $bound)} {
                lappend misses "$name: $key '$bound', locked '$locked'"
            }
        }
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]
        if {$stretch == $fail} { lappend misses "$name: stretch $stretch but fail $fail" }
        dict unset specs $name
    }
    foreach name [dict keys $specs] { lappend misses "$name: not a locked row" }
    return $misses
}

test budget-6.1 {every limit of the datasheet equals the locked limits file} -body {
    compare [::didas::datasheet::read $datasheet] [::didas::limits::read $limits]
} -result {}

test budget-6.2 {a datasheet limit off by 0.01 is found} -body {
    compare [::didas::datasheet::read [variant off $datasheet {{value: 0.49} {value: 0.5}}]] \
            [::didas::limits::read $limits]
} -result {{vref_settle: max '0.5', locked '0.49'}}

test budget-6.3 {a stretch row that fails in the datasheet is found} -body {
    set path [variant stretch $datasheet {{value: 100000.0
          fail: false} {value: 100000.0
          fail: true}}]
    compare [::didas::datasheet::read $path] [::didas::limits::read $limits]
} -result {{core_area: stretch 1 but fail 1}}

test budget-6.4 {a limits file with a garbled line fails} -body {
    set path [file join $work garbled.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"x\"\nfigure = \"dc.x\"\nmax = three\n"
    close $channel
    ::didas::limits::read $path
} -returnCodes error -match glob -result {*holds 'three' for 'max'*}

test budget-6.5 {a missing limits file fails} -body {
    ::didas::limits::read [file join $work none.toml]
} -returnCodes error -match glob -result {*cannot read*}

test budget-6.6 {a limits row without bounds fails} -body {
    set path [file join $work unbounded.toml]
    set channel [open $path w]
    puts $channel "\[\[spec\]\]\nname = \"x\"\nfigure = \"dc.x\"\n"
    close $channel
    ::didas::limits::read $path
} -returnCodes error -match glob -result {*neither min nor max*}

# ---------------------------------------------------------------- CACE
# CACE 2.13 from the venv that make builds reads the datasheet, writes it,
# and reads the written copy back with the same limits.

test budget-7.1 {CACE 2.13 reads and writes the datasheet without error} -body {
    set python [file join $root build cace-venv bin python]
    set version [exec $python -c {import cace; print(cace.__version__)}]
    set output [exec $python [file join $root tests cace_roundtrip.py] $datasheet \
                    [file join $work written.yaml] 2>@1]
    list $version [regexp {parameters = 17} $output] [regexp {limits = 22} $output]
} -result {2.13.0 1 1}

test budget-7.2 {CACE refuses a datasheet without its PDK} -body {
    set python [file join $root build cace-venv bin python]
    set path [variant no_pdk $datasheet {{PDK: sky130A} {}}]
    catch {exec $python [file join $root tests cace_roundtrip.py] $path [file join $work no_pdk_written.yaml] 2>@1} output
    regexp {the datasheet was not read} $output
} -result 1

# ---------------------------------------------------------------- numbers and repeated keys
# Each is refused through the command with exit status 1 and one line that
# names the file and the key, never with a raw error of Tcl.

# The line of the first occurrence of a text in a file.
proc line_of {path text} {
    set channel [open $path r]
    set content [read $channel]
    close $channel
    expr {[regexp -all {\n} [string range $content 0 [string first $text $content]]] + 1}
}

test budget-9.1 {a typical given twice under dac_unit_cap is refused by didas budget and didas size} -body {
    set path [variant twice_typical $datasheet {{typical: 10
  vref_load_units} {typical: 10
    typical: 20
  vref_load_units}}]
    set first [line_of $path "typical: 10\n    typical: 20"]
    set text "key 'typical' is given twice under 'default_conditions: dac_unit_cap', on lines $first and [expr {$first + 1}]"
    set sizing [file join $work twice_typical.tcl]
    set status [catch {exec [info nameofexecutable] [file join $root bin didas] size $path -o $sizing \
                           -tables [file join $root build didas tables] \
                           -pelgrom [file join $root build didas pelgrom coefficients.tcl]} output]
    list [expr {[lrange [didas_budget $path twice_typical] 0 3] eq [refused twice_typical $text]}] \
         $status [expr {$output eq "datasheet '$path': $text"}] [file exists $sizing]
} -result {1 1 1 0}

test budget-9.2 {1e999 as VREF_IN is refused} -body {
    lrange [didas_budget [variant vref_huge $datasheet {{unit: V
    typical: 1.0} {unit: V
    typical: 1e999}}] vref_huge] 0 3
} -result [refused vref_huge "condition 'vref_in' holds '1e999', not a finite number"]

test budget-9.3 {1e999 as the DAC unit is refused} -body {
    lrange [didas_budget [variant unit_huge $datasheet {{typical: 10
  vref_load_units} {typical: 1e999
  vref_load_units}}] unit_huge] 0 3
} -result [refused unit_huge "condition 'dac_unit_cap' holds '1e999', not a finite number"]

test budget-9.4 {1e999 and -1e999 as the decoupling are refused} -body {
    list [lrange [didas_budget [variant decoupling_huge $datasheet {{typical: 100} {typical: 1e999}}] decoupling_huge] 0 3] \
         [lrange [didas_budget [variant decoupling_minus $datasheet {{typical: 100} {typical: -1e999}}] decoupling_minus] 0 3]
} -result [list [refused decoupling_huge "condition 'decoupling' holds '1e999', not a finite number"] \
                [refused decoupling_minus "condition 'decoupling' holds '-1e999', not a finite number"]]

test budget-9.5 {1e999 as the supply_current maximum is refused} -body {
    set path [variant limit_huge $datasheet [list $supply_block [string map {80.0 1e999} $supply_block]]]
    lrange [didas_budget $path limit_huge] 0 3
} -result [refused limit_huge "parameter 'supply_current' idd_ua maximum holds '1e999', not a finite number"]

test budget-9.6 {-1e999 in a list of precharge levels is refused} -body {
    lrange [didas_budget [variant precharge_minus $datasheet {{enumerate: [0.0, 1.0]} {enumerate: [0.0, -1e999]}}] \
                precharge_minus] 0 3
} -result [refused precharge_minus "condition 'vcm_precharge' holds '-1e999', not a finite number"]

test budget-9.7 {a VDD minimum above its maximum is refused} -body {
    lrange [didas_budget [variant vdd_swapped $datasheet {{minimum: 3.0
    typical: 3.3
    maximum: 3.6} {minimum: 3.6
    typical: 3.3
    maximum: 3.0}}] vdd_swapped] 0 3
} -result [refused vdd_swapped "condition 'vdd' has the minimum 3.6 V above the maximum 3.0 V"]

# Finite values whose figures pass the range of a double: 1e308 F of DAC
# unit and of decoupling make the load and the total infinite, whose ratio
# has no value; 1e300 V of reference on 1e300 F of DAC unit makes the
# charge infinite.
test budget-9.8 {values whose figures overflow are refused} -body {
    set nan [variant figures_nan $datasheet {{unit: fF
    typical: 10} {unit: F
    typical: 1e308} {unit: pF
    typical: 100} {unit: F
    typical: 1e308}}]
    set inf [variant figures_inf $datasheet {{unit: V
    typical: 1.0} {unit: V
    typical: 1e300} {unit: fF
    typical: 10} {unit: F
    typical: 1e300}}]
    list [lrange [didas_budget $nan figures_nan] 0 3] [lrange [didas_budget $inf figures_inf] 0 3]
} -result [list [refused figures_nan "the conditions take the VREF figures beyond the range of a number"] \
                [refused figures_inf "the conditions take the VREF figures beyond the range of a number"]]

test budget-9.9 {the study's case with a byte-order mark prints the same report} -body {
    set path [file join $work study_bom.yaml]
    set channel [open $study rb]
    set text [read $channel]
    close $channel
    set channel [open $path wb]
    puts -nonewline $channel "\xEF\xBB\xBF$text"
    close $channel
    lassign [didas_budget $path] status report errors
    lassign [didas_budget $study] plain_status plain_report
    list $status $errors [study_misses $report] \
         [expr {[string map [list $path $study] $report] eq $plain_report}]
} -result {0 {} {} 1}

cleanupTests
