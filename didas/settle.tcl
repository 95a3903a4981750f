# =============================================================================
# settle.tcl  Settling figures from switched-load waveforms
# =============================================================================

namespace eval ::didas::settle {
    variable columns {time share vref_in out_full out_step out_low out_high}
    variable settle  2e-6
}

# ---------------------------------------------------------------- reading
# A table written by ngspice's wrdata with one time scale and vector names.
# Returns a dict of column name to list of values.

proc ::didas::settle::read_table {path wanted} {
    if {![file readable $path]} {
        error "settle: cannot read waveform file '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set header [regsub -all {v\(([^)]*)\)} [string trim [lindex $lines 0]] {\1}]
    set names [string tolower $header]
    foreach name $wanted {
        if {$name ni $names} {
            error "settle: waveform file '$path' has no column '$name'"
        }
    }
    set table {}
    foreach name $names { dict set table $name {} }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "settle: line $number of '$path' has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] \
                    || [string match -nocase *inf* $value]} {
                error "settle: line $number of '$path' holds '$value', not a number"
            }
            dict lappend table $name $value
        }
    }
    set times [dict get $table time]
    if {[llength $times] < 2} {
        error "settle: waveform file '$path' holds no waveform"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time <= $previous} {
            error "settle: time in '$path' does not rise at $time"
        }
        set previous $time
    }
    return $table
}

# ---------------------------------------------------------------- events
# Rising crossings of the switch phase through 0.5, interpolated.  The
# events must be evenly spaced, and the waveform must run one spacing past
# the last, so that every event has a whole window.

proc ::didas::settle::events {times phase} {
    set events {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [lindex $phase [expr {$i - 1}]]
        set after  [lindex $phase $i]
        if {$before < 0.5 && $after >= 0.5} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend events [expr {$t0 + ($t1 - $t0) * (0.5 - $before) / ($after - $before)}]
        }
    }
    if {[llength $events] < 2} {
        error "settle: [llength $events] switching events found, at least 2 are needed"
    }
    set period [expr {[lindex $events 1] - [lindex $events 0]}]
    for {set k 2} {$k < [llength $events]} {incr k} {
        set spacing [expr {[lindex $events $k] - [lindex $events [expr {$k - 1}]]}]
        if {abs($spacing - $period) > 1e-3 * $period} {
            error "settle: event $k comes after $spacing s, not $period s"
        }
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    if {[lindex $times end] < [lindex $events end] + $period - 2.0 * $step} {
        error "settle: the waveform ends before the window of the last event closes"
    }
    return [list $events $period]
}

# ---------------------------------------------------------------- windows
# One window an event, from settle after it up to the next event.  Each is
# a dict: first and last sample index, final value (just before the next
# event) and idle value (just before this event).

proc ::didas::settle::windows {times events period settle} {
    set windows {}
    set count [llength $times]
    foreach event $events {
        set open  [expr {$event + $settle}]
        set close [expr {$event + $period}]
        set first -1
        set last  -1
        set idle  -1
        for {set i 0} {$i < $count} {incr i} {
            set time [lindex $times $i]
            if {$time < $event} { set idle $i }
            if {$time >= $open && $time < $close} {
                if {$first < 0} { set first $i }
                set last $i
            }
        }
        if {$first < 0 || $idle < 0} {
            error "settle: the event at $event s has no samples in its window"
        }
        lappend windows [dict create first $first last $last idle $idle]
    }
    return $windows
}

# Largest |V - final| in each window, final being its last sample.
proc ::didas::settle::residuals {values windows} {
    set result {}
    foreach window $windows {
        set final [lindex $values [dict get $window last]]
        set worst 0.0
        foreach value [lrange $values [dict get $window first] [dict get $window last]] {
            set worst [expr {max($worst, abs($value - $final))}]
        }
        lappend result $worst
    }
    return $result
}

# Largest |V - idle| in each window, idle being the level before the first event.
proc ::didas::settle::levels {values windows} {
    set idle [lindex $values [dict get [lindex $windows 0] idle]]
    set result {}
    foreach window $windows {
        set worst 0.0
        foreach value [lrange $values [dict get $window first] [dict get $window last]] {
            set worst [expr {max($worst, abs($value - $idle))}]
        }
        lappend result $worst
    }
    return $result
}

# Fall from the level before the first event to the least value before the second.
proc ::didas::settle::droop {times values events} {
    set start [lindex $events 0]
    set stop  [lindex $events 1]
    set idle  ""
    set least ""
    foreach time $times value $values {
        if {$time < $start} { set idle $value; continue }
        if {$time >= $stop} { break }
        if {$least eq "" || $value < $least} { set least $value }
    }
    if {$idle eq "" || $least eq ""} {
        error "settle: no samples around the first event"
    }
    return [expr {$idle - $least}]
}

# ---------------------------------------------------------------- figures
# The residual counts from the second event, so that the periodic state is
# reached; the level against idle counts from the first.

proc ::didas::settle::figures {table} {
    variable settle
    set times [dict get $table time]
    lassign [events $times [dict get $table share]] events period
    if {[llength $events] < 4} {
        error "settle: [llength $events] events found, at least 4 are needed"
    }
    set windows [windows $times $events $period $settle]
    set later   [lrange $windows 1 end]

    set full [dict get $table out_full]
    set low  [residuals [dict get $table out_low]  $later]
    set high [residuals [dict get $table out_high] $later]
    set last [dict get [lindex $windows end] last]

    dict set figures vref_residual_mv     [expr {1e3 * [::didas::measure::largest [residuals $full $later]]}]
    dict set figures vref_level_mv        [expr {1e3 * [::didas::measure::largest [levels [dict get $table out_step] $windows]]}]
    dict set figures vref_offset_mv       [expr {1e3 * ([lindex $full $last] - [lindex [dict get $table vref_in] $last])}]
    dict set figures vref_droop_mv        [expr {1e3 * [droop $times $full $events]}]
    dict set figures vcm_residual_low_mv  [expr {1e3 * [::didas::measure::largest $low]}]
    dict set figures vcm_residual_high_mv [expr {1e3 * [::didas::measure::largest $high]}]
    dict set figures vcm_residual_mv      [expr {1e3 * [::didas::measure::largest [concat $low $high]]}]
    dict set figures events               [llength $events]
    return $figures
}
