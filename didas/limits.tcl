# =============================================================================
# limits.tcl  Reader of the specification rows of a limits file
# =============================================================================

namespace eval ::didas::limits {}

# ---------------------------------------------------------------- reading
# Returns one dict a [[spec]] table, with its keys as written.  Strings lose
# their quotes; a line inside a [[spec]] table that is not 'key = value' is
# an error, and so is a row without name and figure.

proc ::didas::limits::read {path} {
    if {![file readable $path]} {
        error "limits: cannot read file '$path'"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    set rows    {}
    set row     {}
    set inside  0
    set number  0
    foreach line $lines {
        incr number
        set text [string trim [regsub {\s+#.*$} $line ""]]
        if {$text eq "" || [string index $text 0] eq "#"} { continue }
        if {[string index $text 0] eq "\["} {
            if {$inside} { lappend rows [finish $row $path] }
            set inside [expr {$text eq {[[spec]]}}]
            set row {}
            continue
        }
        if {!$inside} { continue }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "limits: line $number of '$path' is not 'key = value': '$text'"
        }
        if {[regexp {^"(.*)"$} $value -> inner]} {
            set value $inner
        } elseif {$value ni {true false} && ![string is double -strict $value]} {
            error "limits: line $number of '$path' holds '$value' for '$key', not a string, number or truth value"
        }
        if {[dict exists $row $key]} {
            error "limits: line $number of '$path' repeats '$key'"
        }
        dict set row $key $value
    }
    if {$inside} { lappend rows [finish $row $path] }
    if {[llength $rows] == 0} {
        error "limits: '$path' holds no \[\[spec\]\] row"
    }
    return $rows
}

proc ::didas::limits::finish {row path} {
    foreach key {name figure} {
        if {![dict exists $row $key]} {
            error "limits: a \[\[spec\]\] row of '$path' has no $key"
        }
    }
    if {![dict exists $row min] && ![dict exists $row max]} {
        error "limits: row '[dict get $row name]' of '$path' has neither min nor max"
    }
    return $row
}
