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

cleanupTests
