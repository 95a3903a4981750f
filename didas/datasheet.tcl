# =============================================================================
# datasheet.tcl  Reader of the CACE datasheet
# =============================================================================

package require yaml

namespace eval ::didas::datasheet {
    variable prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 M 1e6 G 1e9}
    variable bases    {F s V A Hz ohm S}
    variable corners  {sky130A {tt ss ff sf fs}}
}

# ---------------------------------------------------------------- reading
# Returns the datasheet as a dict.  A file that cannot be parsed, or whose
# top level or conditions are not tables, is an error.

proc ::didas::datasheet::read {path} {
    if {![file readable $path]} {
        error "datasheet: cannot read file '$path'"
    }
    if {[catch {::yaml::yaml2dict -file $path} sheet]} {
        error "datasheet: '$path' is not valid YAML: $sheet"
    }
    if {[catch {dict size $sheet}] || ![dict exists $sheet name]} {
        error "datasheet: '$path' has no key 'name'"
    }
    if {![dict exists $sheet default_conditions]} {
        error "datasheet: '$path' has no key 'default_conditions'"
    }
    dict for {key condition} [dict get $sheet default_conditions] {
        if {[catch {dict size $condition}] || [llength $condition] % 2 != 0} {
            error "datasheet: condition '$key' is not a table"
        }
    }
    if {[dict exists $sheet PDK]} {
        variable corners
        set pdk [dict get $sheet PDK]
        if {![dict exists $corners $pdk]} {
            error "datasheet: key 'PDK' names '$pdk', which is not a kit on this machine"
        }
    }
    return $sheet
}

# ---------------------------------------------------------------- units

proc ::didas::datasheet::scale {key unit} {
    variable prefixes
    variable bases
    if {$unit eq "" || $unit in {bit bits °C C}} { return 1.0 }
    if {$unit in $bases} { return 1.0 }
    set prefix [string index $unit 0]
    set base   [string range $unit 1 end]
    if {[dict exists $prefixes $prefix] && $base in $bases} {
        return [dict get $prefixes $prefix]
    }
    error "datasheet: condition '$key' has the unknown unit '$unit'"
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

proc ::didas::datasheet::values {sheet key} {
    if {![has $sheet $key]} {
        error "datasheet: condition '$key' is missing"
    }
    set condition [dict get $sheet default_conditions $key]
    set unit ""
    if {[dict exists $condition unit]} { set unit [dict get $condition unit] }
    set factor [scale $key $unit]
    set listed {}
    if {[dict exists $condition enumerate]} {
        set listed [dict get $condition enumerate]
    } else {
        foreach field {minimum typical maximum} {
            if {[dict exists $condition $field]} { lappend listed [dict get $condition $field] }
        }
    }
    if {[llength $listed] == 0} {
        error "datasheet: condition '$key' lists no value"
    }
    set result {}
    foreach value $listed {
        if {![is_number $value]} {
            error "datasheet: condition '$key' holds '$value', not a number"
        }
        lappend result [expr {$value * $factor}]
    }
    return $result
}

proc ::didas::datasheet::has_condition {sheet key} {
    if {![has $sheet $key]} {
        error "datasheet: condition '$key' is missing"
    }
    return [dict get $sheet default_conditions $key]
}

# The typical value of a condition, in base units.
proc ::didas::datasheet::value {sheet key} {
    set condition [has_condition $sheet $key]
    if {![dict exists $condition typical]} {
        error "datasheet: condition '$key' has no typical value"
    }
    set unit ""
    if {[dict exists $condition unit]} { set unit [dict get $condition unit] }
    set value [dict get $condition typical]
    if {![is_number $value]} {
        error "datasheet: condition '$key' holds '$value', not a number"
    }
    return [expr {$value * [scale $key $unit]}]
}

# A value that must be above zero.
proc ::didas::datasheet::positive {sheet key} {
    set value [value $sheet $key]
    if {$value <= 0} {
        error "datasheet: condition '$key' must be above zero, not $value"
    }
    return $value
}

# A whole count within a range.
proc ::didas::datasheet::count {sheet key low high} {
    set value [dict get [has_condition $sheet $key] typical]
    if {![string is entier -strict $value]} {
        error "datasheet: condition '$key' holds '$value', not a whole number"
    }
    if {$value < $low || $value > $high} {
        error "datasheet: condition '$key' is $value, outside $low to $high"
    }
    return $value
}

# Process corners, each a corner of the datasheet's kit.
proc ::didas::datasheet::corners {sheet} {
    variable corners
    if {![dict exists $sheet PDK]} {
        error "datasheet: key 'PDK' is missing, so corners cannot be checked"
    }
    set known [dict get $corners [dict get $sheet PDK]]
    set condition [has_condition $sheet corner]
    if {![dict exists $condition enumerate]} {
        error "datasheet: condition 'corner' has no enumerate list"
    }
    set listed [dict get $condition enumerate]
    foreach name $listed {
        if {$name ni $known} {
            error "datasheet: condition 'corner' names '$name', which is not a corner of [dict get $sheet PDK]"
        }
    }
    return $listed
}

# ---------------------------------------------------------------- parameters
# Each parameter's spec as a list of {parameter metric minimum maximum fail},
# with an empty string for a bound that is not given.

proc ::didas::datasheet::specs {sheet} {
    if {![dict exists $sheet parameters]} {
        error "datasheet: key 'parameters' is missing"
    }
    set result {}
    dict for {name parameter} [dict get $sheet parameters] {
        if {![dict exists $parameter spec]} {
            error "datasheet: parameter '$name' has no spec"
        }
        dict for {metric spec} [dict get $parameter spec] {
            set bounds {}
            set fail true
            foreach bound {minimum maximum} {
                set value ""
                if {[dict exists $spec $bound value]} {
                    set value [dict get $spec $bound value]
                    if {![is_number $value]} {
                        error "datasheet: parameter '$name' $metric $bound holds '$value', not a number"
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
