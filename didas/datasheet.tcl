# =============================================================================
# datasheet.tcl  Reader of the CACE datasheet
# =============================================================================

package require yaml
package require huddle

namespace eval ::didas::datasheet {
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}
    variable bases    {F s V A Hz ohm S}
    variable corners  {sky130A {tt ss ff sf fs}}
}

# ---------------------------------------------------------------- errors
# Every error names the file, which read keeps in the sheet under the key
# didas_file.

proc ::didas::datasheet::refuse {path text} {
    error "datasheet '$path': $text"
}

proc ::didas::datasheet::fail {sheet text} {
    refuse [dict get $sheet didas_file] $text
}

# ---------------------------------------------------------------- reading
# Returns the datasheet as a dict.  The file is parsed with its YAML types
# kept, so that a list or a word where a table belongs is refused by name.

proc ::didas::datasheet::check_table {path tree where} {
    set type [huddle type $tree]
    if {$type eq "mapping"} { return }
    set value [huddle get_stripped $tree]
    if {$type eq "sequence"} {
        refuse $path "$where is the list \[[join $value {, }]\], not a table"
    }
    refuse $path "$where is '$value', not a table"
}

proc ::didas::datasheet::read {path} {
    variable corners
    if {![file readable $path] || [catch {open $path r} channel]} {
        refuse $path "the file cannot be read"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

    # A byte-order mark is no part of the first key.
    if {[string index $text 0] eq "\uFEFF"} {
        set text [string range $text 1 end]
    }
    if {[catch {::yaml::yaml2huddle -stream -- $text} tree]} {
        refuse $path "the file is not valid YAML ([lindex [split $tree \n] 0])"
    }
    repeats $path $text
    check_table $path $tree "the top level"
    foreach key {name default_conditions} {
        if {![huddle exists $tree $key]} {
            refuse $path "key '$key' is missing"
        }
    }

    # conditions
    set conditions [huddle get $tree default_conditions]
    check_table $path $conditions "key 'default_conditions'"
    foreach key [huddle keys $conditions] {
        set condition [huddle get $conditions $key]
        check_table $path $condition "condition '$key'"
        if {[huddle exists $condition enumerate]} {
            set listed [huddle get $condition enumerate]
            if {[huddle type $listed] ne "sequence"} {
                refuse $path "the enumerate of condition '$key' is '[huddle get_stripped $listed]', not a list"
            }
        }
    }

    # parameters, their specs and bounds
    if {[huddle exists $tree parameters]} {
        set parameters [huddle get $tree parameters]
        check_table $path $parameters "key 'parameters'"
        foreach name [huddle keys $parameters] {
            set parameter [huddle get $parameters $name]
            check_table $path $parameter "parameter '$name'"
            if {![huddle exists $parameter spec]} { continue }
            set spec [huddle get $parameter spec]
            check_table $path $spec "key 'spec' of parameter '$name'"
            foreach metric [huddle keys $spec] {
                set bounds [huddle get $spec $metric]
                check_table $path $bounds "metric '$metric' of parameter '$name'"
                foreach bound {minimum typical maximum} {
                    if {[huddle exists $bounds $bound]} {
                        check_table $path [huddle get $bounds $bound] "the $bound of parameter '$name'"
                    }
                }
            }
        }
    }

    set sheet [huddle get_stripped $tree]
    check_numbers $path $sheet
    if {[dict exists $sheet PDK]} {
        set pdk [dict get $sheet PDK]
        if {![dict exists $corners $pdk]} {
            refuse $path "key 'PDK' names '$pdk', which is not a kit on this machine"
        }
    }
    dict set sheet didas_file $path
    return $sheet
}

# ---------------------------------------------------------------- numbers
# A number must be finite, since Tcl reads 1e999 as infinity, which passes
# a check against zero.  A word is left to the reader that needs a number.

proc ::didas::datasheet::is_number {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    expr {abs($number) <= 1.7976931348623157e308}
}

proc ::didas::datasheet::not_number {value} {
    if {[string is double -strict $value]} { return "not a finite number" }
    return "not a number"
}

# Every bound of a condition or a spec that reads as a number is finite, and
# a condition's minimum, typical and maximum stand in that order.
proc ::didas::datasheet::check_numbers {path sheet} {
    dict for {key condition} [dict get $sheet default_conditions] {
        set given {}
        foreach field {minimum typical maximum} {
            if {![dict exists $condition $field]} { continue }
            set value [dict get $condition $field]
            if {[string is double -strict $value] && ![is_number $value]} {
                refuse $path "condition '$key' holds '$value', not a finite number"
            }
            if {[is_number $value]} { dict set given $field $value }
        }
        if {[dict exists $condition enumerate]} {
            foreach value [dict get $condition enumerate] {
                if {[string is double -strict $value] && ![is_number $value]} {
                    refuse $path "condition '$key' holds '$value', not a finite number"
                }
            }
        }
        set unit ""
        if {[dict exists $condition unit]} { set unit " [dict get $condition unit]" }
        set text [order $key $given $unit]
        if {$text ne ""} { refuse $path $text }
    }
    if {![dict exists $sheet parameters]} { return }
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $parameter spec]} { continue }
        dict for {metric spec} [dict get $parameter spec] {
            foreach bound {minimum typical maximum} {
                if {![dict exists $spec $bound value]} { continue }
                set value [dict get $spec $bound value]
                if {[string is double -strict $value] && ![is_number $value]} {
                    refuse $path "parameter '$name' $metric $bound holds '$value', not a finite number"
                }
            }
        }
    }
}

# The complaint about a condition whose numbers given as {field value ...}
# are out of order, or an empty string.
proc ::didas::datasheet::order {key given unit} {
    foreach {low high} {minimum maximum minimum typical typical maximum} {
        if {[dict exists $given $low] && [dict exists $given $high]
                && [dict get $given $low] > [dict get $given $high]} {
            return "condition '$key' has the $low [dict get $given $low]$unit above the $high [dict get $given $high]$unit"
        }
    }
    return ""
}

# ---------------------------------------------------------------- repeated keys
# The YAML parser keeps the last of two equal keys without a word, so the
# lines are scanned for them: a block mapping by the indentation of its keys,
# a flow mapping by its braces.  Block scalars are skipped, and a flow
# collection or quoted scalar over several lines is read as one.

proc ::didas::datasheet::repeats {path text} {
    set frames  {}
    set number  0
    set block   ""
    set pending ""
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]

        # a flow collection or quoted scalar still open
        if {$pending ne ""} {
            dict append pending text \n$line
            if {[flow_close $path $pending]} { set pending "" }
            continue
        }

        set content [string trimleft $line " "]
        set indent  [expr {[string length $line] - [string length $content]}]
        if {$block ne ""} {
            if {[string trim $content] eq "" || $indent > $block} { continue }
            set block ""
        }
        if {[string trim $content] eq "" || [string index $content 0] eq "#"} { continue }
        if {$indent == 0 && ([regexp {^(---|\.\.\.)(\s|$)} $content] || [string index $content 0] eq "%")} {
            set frames {}
            continue
        }

        # sequence entries, each a new mapping
        set column $indent
        while {[regexp {^-(\s+|$)(.*)$} $content -> gap rest]} {
            set column $indent
            while {[llength $frames] > 0 && [dict get [lindex $frames end] indent] > $indent} {
                set frames [lrange $frames 0 end-1]
            }
            incr indent [expr {1 + [string length $gap]}]
            set content $rest
        }

        set pair [split_key $content]
        if {[llength $pair] == 0} {
            set value $content
        } else {
            lassign $pair key value
            while {[llength $frames] > 0 && [dict get [lindex $frames end] indent] > $indent} {
                set frames [lrange $frames 0 end-1]
            }
            if {[llength $frames] > 0 && [dict get [lindex $frames end] indent] == $indent} {
                set frame [lindex $frames end]
                set frames [lrange $frames 0 end-1]
            } else {
                set parents {}
                if {[llength $frames] > 0} {
                    set parent [lindex $frames end]
                    set parents [dict get $parent parents]
                    if {[dict get $parent last] ne ""} { lappend parents [dict get $parent last] }
                }
                set frame [dict create indent $indent parents $parents keys {} last ""]
            }
            if {[dict exists $frame keys $key]} {
                repeated $path $key [dict get $frame parents] [dict get $frame keys $key] $number
            }
            dict set frame keys $key $number
            dict set frame last $key
            lappend frames $frame
        }

        # the value: a block scalar, a flow collection or a quoted scalar
        regsub {^(?:[&!]\S*\s+)*} [string trim $value] {} value
        if {[regexp {^[|>][-+0-9]*\s*(#.*)?$} $value]} {
            set block [expr {[llength $pair] == 0 ? $column : $indent}]
            continue
        }
        if {[string index $value 0] in {\{ \[ \" '}} {
            set parents {}
            if {[llength $frames] > 0} {
                set frame [lindex $frames end]
                set parents [dict get $frame parents]
                if {[llength $pair] > 0} { lappend parents $key }
            }
            set state [dict create text $value line $number parents $parents]
            if {![flow_close $path $state]} { set pending $state }
        }
    }
}

proc ::didas::datasheet::repeated {path key parents first second} {
    set where "at the top level"
    if {[llength $parents] > 0} { set where "under '[join $parents {: }]'" }
    if {$first == $second} {
        refuse $path "key '$key' is given twice $where, on line $first"
    }
    refuse $path "key '$key' is given twice $where, on lines $first and $second"
}

# The key of a line of a block mapping and the rest of the line, or an empty
# list where the line holds no key.
proc ::didas::datasheet::split_key {content} {
    set first [string index $content 0]
    if {$first in {\" '}} {
        set end [quote_end $content 0]
        if {$end < 0} { return {} }
        set after [string range $content [expr {$end + 1}] end]
        if {![regexp {^\s*:(?:\s+(.*))?$} $after -> rest]} { return {} }
        return [list [unquote [string range $content 0 $end]] $rest]
    }
    if {[string first $first "\[\]\{\},#&*!|>%@`?"] >= 0} { return {} }
    if {![regexp -indices {:(?:\s|$)} $content at]} { return {} }
    set colon [lindex $at 0]
    set key [string trimright [string range $content 0 [expr {$colon - 1}]]]
    if {[regexp {\s#} $key]} { return {} }
    return [list $key [string range $content [expr {$colon + 1}] end]]
}

# The index of the quote that closes the one at start, or -1.
proc ::didas::datasheet::quote_end {text start} {
    set quote [string index $text $start]
    set length [string length $text]
    for {set i [expr {$start + 1}]} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$quote eq "\"" && $c eq "\\"} {
            incr i
        } elseif {$c eq $quote} {
            if {$quote eq "'" && [string index $text [expr {$i + 1}]] eq "'"} {
                incr i
            } else {
                return $i
            }
        }
    }
    return -1
}

proc ::didas::datasheet::unquote {text} {
    set body [string range $text 1 end-1]
    if {[string index $text 0] eq "'"} { return [string map {'' '} $body] }
    return [subst -nocommands -novariables $body]
}

# Reads a flow collection or quoted scalar from the state {text line
# parents}; refuses a key given twice in one flow mapping, and returns
# whether the value is closed.
proc ::didas::datasheet::flow_close {path state} {
    set text   [dict get $state text]
    set length [string length $text]
    set depth  0
    set row    0
    set kind(0)    ""
    set element(0) ""
    set valued(0)  0
    for {set i 0} {$i < $length} {incr i} {
        set c [string index $text $i]
        if {$c eq "\n"} { incr row }
        set bare [expr {[string trim $element($depth)] eq ""}]
        if {$c in {\" '} && $bare} {
            set end [quote_end $text $i]
            if {$end < 0} { return 0 }
            incr row [regexp -all {\n} [string range $text $i $end]]
            append element($depth) [string range $text $i $end]
            set i $end
            continue
        }
        if {$c eq "#" && ($i == 0 || [string is space [string index $text [expr {$i - 1}]]])} {
            set next [string first \n $text $i]
            if {$next < 0} { break }
            set i [expr {$next - 1}]
            continue
        }
        if {$c in {\{ \[} && $bare} {
            incr depth
            set kind($depth)    $c
            set keys($depth)    {}
            set element($depth) ""
            set valued($depth)  0
            continue
        }
        if {$depth == 0} {
            append element(0) $c
            continue
        }
        if {$c in {, \} \]}} {
            if {!$valued($depth)} { flow_key $path $state $kind($depth) keys($depth) $element($depth) $row }
            set element($depth) ""
            set valued($depth)  0
            if {$c eq ","} { continue }
            incr depth -1
            append element($depth) "\[\]"
            continue
        }
        set quoted [expr {[string index [string trimright $element($depth)] end] in {\" '}}]
        if {$c eq ":" && !$valued($depth)
                && ($quoted || [string index $text [expr {$i + 1}]] in {" " \n \t , \} \] ""})} {
            flow_key $path $state $kind($depth) keys($depth) $element($depth) $row
            set element($depth) ""
            set valued($depth)  1
            continue
        }
        append element($depth) $c
    }
    return [expr {$depth == 0}]
}

# One key of a flow mapping, at a row counted from the state's line.
proc ::didas::datasheet::flow_key {path state kind keysName text row} {
    upvar 1 $keysName keys
    set text [string trim $text]
    if {$kind ne "\{" || $text eq ""} { return }
    if {[string index $text 0] in {\" '}} { set text [unquote $text] }
    set line [expr {[dict get $state line] + $row}]
    if {[dict exists $keys $text]} {
        repeated $path $text [dict get $state parents] [dict get $keys $text] $line
    }
    dict set keys $text $line
}

# ---------------------------------------------------------------- units
# The factor from a unit to its base unit.  The argument what names the
# entry, as "condition 'settle_time'" or "parameter 'supply_current'".

proc ::didas::datasheet::scale {sheet what unit} {
    variable prefixes
    variable bases
    if {$unit eq "" || $unit in {bit bits \u00b0C C}} { return 1.0 }
    if {$unit in $bases} { return 1.0 }
    set prefix [string index $unit 0]
    set base   [string range $unit 1 end]
    if {[dict exists $prefixes $prefix] && $base in $bases} {
        return [dict get $prefixes $prefix]
    }
    fail $sheet "$what has the unknown unit '$unit'"
}

# ---------------------------------------------------------------- conditions
# Every value a condition lists (enumerate, or minimum, typical and maximum),
# in base units.

proc ::didas::datasheet::has {sheet key} {
    dict exists $sheet default_conditions $key
}

proc ::didas::datasheet::has_condition {sheet key} {
    if {![has $sheet $key]} {
        fail $sheet "condition '$key' is missing"
    }
    return [dict get $sheet default_conditions $key]
}

proc ::didas::datasheet::condition_unit {sheet key} {
    set condition [has_condition $sheet $key]
    set unit ""
    if {[dict exists $condition unit]} { set unit [dict get $condition unit] }
    return $unit
}

# A number of a condition in base units.
proc ::didas::datasheet::base {sheet key value} {
    if {![is_number $value]} {
        fail $sheet "condition '$key' holds '$value', [not_number $value]"
    }
    set result [expr {$value * [scale $sheet "condition '$key'" [condition_unit $sheet $key]]}]
    if {![is_number $result]} {
        fail $sheet "condition '$key' holds '$value', which is beyond the range of a number in base units"
    }
    return $result
}

proc ::didas::datasheet::values {sheet key} {
    set condition [has_condition $sheet $key]
    set listed {}
    if {[dict exists $condition enumerate]} {
        set listed [dict get $condition enumerate]
    } else {
        foreach field {minimum typical maximum} {
            if {[dict exists $condition $field]} { lappend listed [dict get $condition $field] }
        }
    }
    if {[llength $listed] == 0} {
        fail $sheet "condition '$key' lists no value"
    }
    set result {}
    foreach value $listed {
        lappend result [base $sheet $key $value]
    }
    return $result
}

# The typical value of a condition as the datasheet gives it.
proc ::didas::datasheet::typical {sheet key} {
    set condition [has_condition $sheet $key]
    if {![dict exists $condition typical]} {
        fail $sheet "condition '$key' has no typical value"
    }
    return [dict get $condition typical]
}

# The typical value of a condition, in base units.
proc ::didas::datasheet::value {sheet key} {
    base $sheet $key [typical $sheet $key]
}

# The minimum, typical and maximum of a condition in base units, as a dict;
# a bound that is not given is the typical value.
proc ::didas::datasheet::span {sheet key} {
    set condition [has_condition $sheet $key]
    set typical [typical $sheet $key]
    set given {}
    set result {}
    foreach field {minimum typical maximum} {
        set value $typical
        if {[dict exists $condition $field]} {
            set value [dict get $condition $field]
            if {[is_number $value]} { dict set given $field $value }
        }
        dict set result $field [base $sheet $key $value]
    }
    set unit [condition_unit $sheet $key]
    set text [order $key $given [expr {$unit eq "" ? "" : " $unit"}]]
    if {$text ne ""} { fail $sheet $text }
    return $result
}

# A value that must be above zero.
proc ::didas::datasheet::positive {sheet key} {
    set value [value $sheet $key]
    if {$value <= 0} {
        set given [string trim "[typical $sheet $key] [condition_unit $sheet $key]"]
        fail $sheet "condition '$key' must be above zero, not $given"
    }
    return $value
}

# A whole count within a range.
proc ::didas::datasheet::count {sheet key low high} {
    set value [typical $sheet $key]
    if {![string is entier -strict $value]} {
        fail $sheet "condition '$key' holds '$value', not a whole number"
    }
    if {$value < $low || $value > $high} {
        fail $sheet "condition '$key' is $value, outside $low to $high"
    }
    return $value
}

# Process corners, each a corner of the datasheet's kit.
proc ::didas::datasheet::corners {sheet} {
    variable corners
    if {![dict exists $sheet PDK]} {
        fail $sheet "key 'PDK' is missing, so corners cannot be checked"
    }
    set known [dict get $corners [dict get $sheet PDK]]
    set condition [has_condition $sheet corner]
    if {![dict exists $condition enumerate]} {
        fail $sheet "condition 'corner' has no enumerate list"
    }
    set listed [dict get $condition enumerate]
    foreach name $listed {
        if {$name ni $known} {
            fail $sheet "condition 'corner' names '$name', which is not a corner of [dict get $sheet PDK]"
        }
    }
    return $listed
}

# ---------------------------------------------------------------- parameters
# Each parameter's spec as a list of {parameter metric minimum maximum fail},
# with an empty string for a bound that is not given.

proc ::didas::datasheet::specs {sheet} {
    if {![dict exists $sheet parameters]} {
        fail $sheet "key 'parameters' is missing"
    }
    set result {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $parameter spec]} {
            fail $sheet "parameter '$name' has no spec"
        }
        dict for {metric spec} [dict get $parameter spec] {
            set bounds {}
            set fail true
            foreach bound {minimum maximum} {
                set value ""
                if {[dict exists $spec $bound]} {
                    if {![dict exists $spec $bound value]} {
                        fail $sheet "the $bound of parameter '$name' has no value"
                    }
                    set value [dict get $spec $bound value]
                    if {![is_number $value]} {
                        fail $sheet "parameter '$name' $metric $bound holds '$value', [not_number $value]"
                    }
                    if {[dict exists $spec $bound fail]} {
                        set fail [dict get $spec $bound fail]
                    }
                }
                lappend bounds $value
            }
            lappend result [list $name $metric {*}$bounds $fail]
        }
    }
    return $result
}

# The unit of a parameter, which its bounds need.
proc ::didas::datasheet::unit {sheet parameter} {
    if {![dict exists $sheet parameters $parameter]} {
        fail $sheet "parameter '$parameter' is missing"
    }
    if {![dict exists $sheet parameters $parameter unit]} {
        fail $sheet "parameter '$parameter' has no unit"
    }
    return [dict get $sheet parameters $parameter unit]
}

# One bound (minimum or maximum) of a parameter in the parameter's unit.
# Only one metric of the parameter may give it.
proc ::didas::datasheet::bound {sheet parameter bound} {
    if {![dict exists $sheet parameters $parameter]} {
        fail $sheet "parameter '$parameter' is missing"
    }
    set found {}
    foreach spec [specs $sheet] {
        lassign $spec name metric minimum maximum
        if {$name ne $parameter} { continue }
        set value [expr {$bound eq "maximum" ? $maximum : $minimum}]
        if {$value ne ""} { lappend found $value }
    }
    if {[llength $found] == 0} {
        fail $sheet "parameter '$parameter' has no $bound"
    }
    if {[llength $found] > 1} {
        fail $sheet "parameter '$parameter' gives a $bound in [llength $found] metrics ([join $found {, }])"
    }
    return [lindex $found 0]
}
