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
    if {![file readable $path]} {
        refuse $path "the file cannot be read"
    }
    if {[catch {::yaml::yaml2huddle -file $path} tree]} {
        refuse $path "the file is not valid YAML ([lindex [split $tree \n] 0])"
    }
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
        check_table $path [huddle get $conditions $key] "condition '$key'"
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
    if {[dict exists $sheet PDK]} {
        set pdk [dict get $sheet PDK]
        if {![dict exists $corners $pdk]} {
            refuse $path "key 'PDK' names '$pdk', which is not a kit on this machine"
        }
    }
    dict set sheet didas_file $path
    return $sheet
}

# ---------------------------------------------------------------- units
# The factor from a unit to its base unit.  The argument what names the
# entry, as "condition 'settle_time'" or "parameter 'supply_current'".

proc ::didas::datasheet::scale {sheet what unit} {
    variable prefixes
    variable bases
    if {$unit eq "" || $unit in {bit bits °C C}} { return 1.0 }
    if {$unit in $bases} { return 1.0 }
    set prefix [string index $unit 0]
    set base   [string range $unit 1 end]
    if {[dict exists $prefixes $prefix] && $base in $bases} {
        return [dict get $prefixes $prefix]
    }
    fail $sheet "$what has the unknown unit '$unit'"
}

proc ::didas::datasheet::is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value] \
              && ![string match -nocase *inf* $value]}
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

proc ::didas::datasheet::values {sheet key} {
    set condition [has_condition $sheet $key]
    set factor [scale $sheet "condition '$key'" [condition_unit $sheet $key]]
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
        if {![is_number $value]} {
            fail $sheet "condition '$key' holds '$value', not a number"
        }
        lappend result [expr {$value * $factor}]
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
    set value [typical $sheet $key]
    if {![is_number $value]} {
        fail $sheet "condition '$key' holds '$value', not a number"
    }
    return [expr {$value * [scale $sheet "condition '$key'" [condition_unit $sheet $key]]}]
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
                        fail $sheet "parameter '$name' $metric $bound holds '$value', not a number"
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
