# =============================================================================
# measure.tcl  ngspice runs and their printed figures
# =============================================================================

namespace eval ::didas::measure {}

# ---------------------------------------------------------------- parsing
# Each figure is a line "name = number".  A wanted name that is missing, or
# printed with something that is not a number, is an error.

proc ::didas::measure::parse {text names} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        if {$name ni $names} { continue }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                || [string match -nocase *inf* $value]} {
            error "measure: figure '$name' is not a number: '$value'"
        }
        if {[dict exists $figures $name]} {
            error "measure: figure '$name' is printed twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "measure: figure '$name' is missing"
        }
    }
    return $figures
}

# ---------------------------------------------------------------- running

proc ::didas::measure::ngspice {deck folder} {
    file mkdir $folder
    set log [file join $folder ngspice.out]
    set status [catch {
        exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder [file normalize $deck] > $log 2>@1
    } message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        error "measure: ngspice failed on $deck: [string range $message 0 300]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|fatal|could not find|singular matrix|timestep too small} $line]} {
            error "measure: ngspice reported '$line' on $deck"
        }
    }
    return $text
}

# ---------------------------------------------------------------- corners
# One [[corner]] table of the limits file, as a dict of its keys.

proc ::didas::measure::corner {limits name} {
    if {![file readable $limits]} {
        error "measure: cannot read limits file '$limits'"
    }
    set channel [open $limits r]
    set text [read $channel]
    close $channel
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set fields {}
        foreach line [split $block \n] {
            if {[string match {\[*} [string trim $line]]} { break }
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"#]*?)"?\s*(#.*)?$} $line -> key value]} {
                dict set fields $key $value
            }
        }
        if {[dict exists $fields name] && [dict get $fields name] eq $name} {
            foreach key {process vdd temp} {
                if {![dict exists $fields $key]} {
                    error "measure: corner '$name' has no $key"
                }
            }
            return $fields
        }
    }
    error "measure: corner '$name' is not in the limits file"
}

# ---------------------------------------------------------------- comparing

proc ::didas::measure::within {first second limit} {
    foreach value [list $first $second $limit] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    return [expr {abs($first - $second) <= $limit}]
}

# ---------------------------------------------------------------- picking

proc ::didas::measure::largest {values} {
    if {[llength $values] == 0} {
        error "measure: no value to pick the largest from"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value > $worst} { set worst $value }
    }
    return $worst
}
