# =============================================================================
# pool.tcl  Parallel ngspice runs, one folder and one thread each
# =============================================================================

namespace eval ::didas::pool {
    variable state
}

# ---------------------------------------------------------------- workers
# The number of cores, as nproc gives it, for a default worker count.

proc ::didas::pool::cores {} {
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# ---------------------------------------------------------------- running
# Each job is a dict with deck and folder; the deck runs in its folder and
# ngspice's output goes to ngspice.out there.  At most workers run at once.
# Once a run fails no new one starts; the step then stops with the first
# failure, after the running ones end.  Returns the outputs in job order.

proc ::didas::pool::run {jobs workers} {
    variable state
    if {![string is entier -strict $workers] || $workers < 1} {
        error "pool: the worker count must be a whole number of 1 or more, not '$workers'"
    }
    array unset state
    set state(next)    0
    set state(running) 0
    set state(failure) ""
    set state(jobs)    $jobs
    set state(workers) $workers

    start
    while {$state(running) > 0} {
        vwait ::didas::pool::state(running)
    }
    if {$state(failure) ne ""} {
        error $state(failure)
    }
    set outputs {}
    for {set i 0} {$i < [llength $jobs]} {incr i} {
        lappend outputs $state(output,$i)
    }
    return $outputs
}

proc ::didas::pool::start {} {
    variable state
    while {$state(running) < $state(workers) && $state(next) < [llength $state(jobs)] \
               && $state(failure) eq ""} {
        set index $state(next)
        incr state(next)
        set job [lindex $state(jobs) $index]
        set folder [dict get $job folder]
        set deck [file normalize [dict get $job deck]]
        file mkdir $folder
        set state(text,$index) ""
        set channel [open [list | sh -c {cd "$1" && exec ngspice -b "$2" 2>&1} sh $folder $deck] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list ::didas::pool::collect $channel $index]
        incr state(running)
    }
}

proc ::didas::pool::collect {channel index} {
    variable state
    append state(text,$index) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set job [lindex $state(jobs) $index]
    set text $state(text,$index)
    unset state(text,$index)

    set log [open [file join [dict get $job folder] ngspice.out] w]
    puts -nonewline $log $text
    close $log

    set problem ""
    if {$status} {
        set problem "ngspice failed: [string range $message 0 200]"
    } else {
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error|fatal|could not find|singular matrix|timestep too small} $line]} {
                set problem "ngspice reported '[string trim $line]'"
                break
            }
        }
    }
    if {$problem ne "" && $state(failure) eq ""} {
        set state(failure) "pool: $problem on [dict get $job deck]"
    }
    set state(output,$index) $text
    incr state(running) -1
    start
}
