# =============================================================================
# datasheet.test  Datasheet reader: repeated keys, numbers and spans
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work      [file join $root build tests datasheet]
set cases     [file join $root tests cases]
set datasheet [file join $root cace dual_refbuf.yaml]
set study     [file join $cases study_budget.yaml]
set supply    [file join $cases datasheet_supply_no_corner.yaml]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- helpers

proc text_of {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a datasheet with each {old new} replaced once; fails if an old
# text is not found, so that a case cannot test the original by mistake.
proc variant {name source replacements} {
    global work
    set text [text_of $source]
    foreach {old new} $replacements {
        set at [string first $old $text]
        if {$at < 0} { error "variant $name: '$old' is not in $source" }
        set text [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
    }
    set path [file join $work $name.yaml]
    set channel [open $path w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The error of reading a datasheet, or "read" where it is read.
proc reading {path} {
    if {[catch {::didas::datasheet::read $path} message]} { return $message }
    return read
}

proc refused {name text} {
    global work
    return "datasheet '[file join $work $name.yaml]': $text"
}

# The sheet without the name of its file.
proc content {sheet} {
    dict unset sheet didas_file
    return $sheet
}

# ---------------------------------------------------------------- repeated keys
# Lines of the study's case: 15 dac_unit_cap, 17 its typical, 12 vref_in,
# 7 name.

test datasheet-1.1 {a typical given twice under dac_unit_cap is refused with both lines} -body {
    reading [variant twice_typical $study {{typical: 3
} {typical: 10
    typical: 20
}}]
} -result [refused twice_typical "key 'typical' is given twice under 'default_conditions: dac_unit_cap', on lines 17 and 18"]

test datasheet-1.2 {a top-level key given twice is refused} -body {
    reading [variant twice_name $study {{cace_format: 5.2} {cace_format: 5.2
name: other}}]
} -result [refused twice_name "key 'name' is given twice at the top level, on lines 7 and 10"]

test datasheet-1.3 {a condition given twice is refused} -body {
    reading [variant twice_condition $study {{  resolution:} {  vref_in:
    unit: V
    typical: 0.5
  resolution:}}]
} -result [refused twice_condition "key 'vref_in' is given twice under 'default_conditions', on lines 12 and 31"]

test datasheet-1.4 {a spec bound given twice is refused} -body {
    reading [variant twice_bound $supply {{          fail: true} {          fail: true
          value: 50.0}}]
} -result [refused twice_bound "key 'value' is given twice under 'parameters: supply_current: spec: idd_na: maximum', on lines 44 and 46"]

test datasheet-1.5 {the same key under two parents is read} -body {
    set sheet [::didas::datasheet::read $study]
    list [dict get $sheet default_conditions vref_in unit] [dict get $sheet default_conditions settle_time unit] \
         [dict get $sheet default_conditions vref_in typical] [dict get $sheet default_conditions dac_unit_cap typical]
} -result {V us 0.4 3}

test datasheet-1.6 {a key given twice in a one-line flow mapping is refused, once is read} -body {
    set once  [variant flow_once $study {{  vref_in:
    unit: V
    typical: 0.4} {  vref_in: {unit: V, typical: 0.4}}}]
    set twice [variant flow_twice $study {{  vref_in:
    unit: V
    typical: 0.4} {  vref_in: {unit: V, typical: 0.4, unit: mV}}}]
    list [reading $once] [reading $twice]
} -result [list read [refused flow_twice "key 'unit' is given twice under 'default_conditions: vref_in', on line 12"]]

test datasheet-1.7 {keys in a comment, a block scalar or a quoted string are no repeats} -body {
    reading [variant look_alike $study {{  dac_unit_cap:
    unit: fF
    typical: 3} {  dac_unit_cap:
    unit: fF
    # typical: 4
    description: |
      typical: 5
      typical: 6
    display: "typical: 7"
    typical: 3 # typical: 8}}]
} -result read

test datasheet-1.8 {a key given twice in one entry of a list is refused, in two entries it is read} -body {
    set apart    [variant list_apart $study {{cace_format: 5.2} {cace_format: 5.2
notes:
  - label: first
  - label: second}}]
    set together [variant list_together $study {{cace_format: 5.2} {cace_format: 5.2
notes:
  - label: first
    label: second}}]
    list [reading $apart] [reading $together]
} -result [list read [refused list_together "key 'label' is given twice under 'notes', on lines 11 and 12"]]

test datasheet-1.9 {the buffer's datasheet holds no repeated key} -body {
    reading $datasheet
} -result read

# ---------------------------------------------------------------- numbers

test datasheet-2.1 {a number is finite} -body {
    set values [list 1.0 1e308 1.7976931348623157e308 1.8e308 1e999 -1e999 [string repeat 9 400] \
                    NaN inf 1e-400 ten ""]
    lmap value $values { ::didas::datasheet::is_number $value }
} -result {1 1 1 0 0 0 0 0 0 1 0 0}

test datasheet-2.2 {1e999 and -1e999 are refused in a condition, a list and a spec bound} -body {
    list [reading [variant typical_huge $study {{typical: 0.4} {typical: 1e999}}]] \
         [reading [variant typical_minus $study {{typical: 0.4} {typical: -1e999}}]] \
         [reading [variant list_huge $study {{[0.0, 0.4]} {[0.0, 1e999]}}]] \
         [reading [variant bound_huge $supply {{value: 500.0} {value: 1e999}}]] \
         [reading [variant bound_minus $supply {{maximum:
          value: 500.0} {minimum:
          value: -1e999}}]]
} -result [list [refused typical_huge "condition 'vref_in' holds '1e999', not a finite number"] \
               [refused typical_minus "condition 'vref_in' holds '-1e999', not a finite number"] \
               [refused list_huge "condition 'vcm_precharge' holds '1e999', not a finite number"] \
               [refused bound_huge "parameter 'supply_current' idd_na maximum holds '1e999', not a finite number"] \
               [refused bound_minus "parameter 'supply_current' idd_na minimum holds '-1e999', not a finite number"]]

test datasheet-2.3 {an integer too large for a double is refused} -body {
    set digits [string repeat 9 400]
    reading [variant digits $study [list {typical: 35} "typical: $digits"]]
} -result [refused digits "condition 'settle_time' holds '[string repeat 9 400]', not a finite number"]

# VDD of the buffer: 3.0, 3.3 and 3.6 V.
test datasheet-2.4 {a VDD minimum above its maximum is refused} -body {
    reading [variant vdd_swapped $datasheet {{minimum: 3.0
    typical: 3.3
    maximum: 3.6} {minimum: 3.6
    typical: 3.3
    maximum: 3.0}}]
} -result [refused vdd_swapped "condition 'vdd' has the minimum 3.6 V above the maximum 3.0 V"]

test datasheet-2.5 {a typical at its minimum or maximum is read, just past either is refused} -body {
    list [reading [variant vdd_low_edge $datasheet {{minimum: 3.0} {minimum: 3.3}}]] \
         [reading [variant vdd_high_edge $datasheet {{maximum: 3.6} {maximum: 3.3}}]] \
         [reading [variant vdd_low_past $datasheet {{minimum: 3.0} {minimum: 3.31}}]] \
         [reading [variant vdd_high_past $datasheet {{maximum: 3.6} {maximum: 3.29}}]]
} -result [list read read \
               [refused vdd_low_past "condition 'vdd' has the minimum 3.31 V above the typical 3.3 V"] \
               [refused vdd_high_past "condition 'vdd' has the typical 3.3 V above the maximum 3.29 V"]]

test datasheet-2.6 {a byte-order mark is read as YAML allows} -body {
    set results {}
    foreach source [list $study $datasheet] {
        set path [file join $work bom_[file tail $source]]
        set channel [open $path w]
        fconfigure $channel -encoding utf-8
        puts -nonewline $channel "\uFEFF[text_of $source]"
        close $channel
        set channel [open $path rb]
        set head [read $channel 3]
        close $channel
        lappend results [expr {$head eq "\xEF\xBB\xBF"}] \
            [expr {[content [::didas::datasheet::read $path]] eq [content [::didas::datasheet::read $source]]}]
    }
    set results
} -result {1 1 1 1}

set brace "\{0.2"

test datasheet-2.7 {a list of values given as a word or a table is refused} -body {
    list [reading [variant list_word $study [list {enumerate: [0.2]} "enumerate: \"$brace\""]]] \
         [reading [variant list_table $study {{enumerate: [0.2]} {enumerate: {low: 0.2}}}]]
} -result [list [refused list_word "the enumerate of condition 'vref_precharge' is '$brace', not a list"] \
               [refused list_table "the enumerate of condition 'vref_precharge' is 'low 0.2', not a list"]]

# ---------------------------------------------------------------- span

proc rounded {span} {
    dict map {field value} $span { format %.6g $value }
}

test datasheet-3.1 {the span of a condition with minimum, typical and maximum} -body {
    set sheet [::didas::datasheet::read $datasheet]
    list [rounded [::didas::datasheet::span $sheet ibias]] [rounded [::didas::datasheet::span $sheet vdd]]
} -result {{minimum 9e-07 typical 1e-06 maximum 1.1e-06} {minimum 3 typical 3.3 maximum 3.6}}

test datasheet-3.2 {the span of a condition with only a typical value} -body {
    set sheet [::didas::datasheet::read $study]
    list [rounded [::didas::datasheet::span $sheet dac_unit_cap]] [rounded [::didas::datasheet::span $sheet vref_in]]
} -result {{minimum 3e-15 typical 3e-15 maximum 3e-15} {minimum 0.4 typical 0.4 maximum 0.4}}

test datasheet-3.3 {a minimum above the typical value is refused in either bound} -body {
    set sheet [::didas::datasheet::read $datasheet]
    set low [dict replace $sheet default_conditions [dict replace [dict get $sheet default_conditions] \
        ibias [dict create unit uA minimum 1.01 typical 1.0]]]
    set high [dict replace $sheet default_conditions [dict replace [dict get $sheet default_conditions] \
        ibias [dict create unit uA typical 1.0 maximum 0.99]]]
    set results {}
    foreach sheet [list $low $high] {
        catch {::didas::datasheet::span $sheet ibias} message
        lappend results $message
    }
    set results
} -result [list "datasheet '$datasheet': condition 'ibias' has the minimum 1.01 uA above the typical 1.0 uA" \
                "datasheet '$datasheet': condition 'ibias' has the typical 1.0 uA above the maximum 0.99 uA"]

test datasheet-3.4 {a garbled, infinite or missing value of a span is refused} -body {
    set sheet [::didas::datasheet::read $datasheet]
    set results {}
    foreach condition [list {unit uA typical 1.0 maximum lots} {unit uA minimum 1e999 typical 1.0} \
                            {unit uA minimum 0.9} {unit kV typical 1e308}] {
        set broken [dict replace $sheet default_conditions [dict replace [dict get $sheet default_conditions] \
            ibias $condition]]
        catch {::didas::datasheet::span $broken ibias} message
        lappend results $message
    }
    catch {::didas::datasheet::span $sheet nothing} message
    lappend results $message
} -result [list "datasheet '$datasheet': condition 'ibias' holds 'lots', not a number" \
                "datasheet '$datasheet': condition 'ibias' holds '1e999', not a finite number" \
                "datasheet '$datasheet': condition 'ibias' has no typical value" \
                "datasheet '$datasheet': condition 'ibias' holds '1e308', which is beyond the range of a number in base units" \
                "datasheet '$datasheet': condition 'nothing' is missing"]

test datasheet-3.5 {a range on ibias leaves the budget and the sizing's bias unit as they were} -body {
    set path [variant ibias_budget $datasheet {{unit: uA
    minimum: 0.9
    typical: 1.0
    maximum: 1.1} {unit: uA
    typical: 1.0}}]
    set ranged [::didas::datasheet::read $datasheet]
    set plain  [::didas::datasheet::read $path]
    list [expr {[::didas::budget::compute $ranged] eq [::didas::budget::compute $plain]}] \
         [format %.6g [::didas::datasheet::positive $ranged ibias]] \
         [lmap value [::didas::datasheet::values $ranged ibias] { format %.6g $value }]
} -result {1 1e-06 {9e-07 1e-06 1.1e-06}}

cleanupTests
