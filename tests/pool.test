# =============================================================================
# pool.test  Parallel ngspice runs
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work [file join $root build tests pool]
file delete -force $work
file mkdir $work

# Decks of the divider at the given input values, one folder each.
proc jobs {values {broken -1}} {
    global root work
    set channel [open [file join $root tests cases pool_divider.sp] r]
    set template [read $channel]
    close $channel
    set result {}
    set index 0
    foreach value $values {
        set folder [file join $work run_$index]
        file mkdir $folder
        set deck [file join $folder deck.sp]
        if {$index == $broken} {
            file copy -force [file join $root tests cases pool_broken.sp] $deck
        } else {
            set channel [open $deck w]
            puts -nonewline $channel [string map [list @VALUE@ $value] $template]
            close $channel
        }
        lappend result [dict create deck $deck folder $folder]
        incr index
    }
    return $result
}

proc halves {outputs} {
    lmap output $outputs { format %.3f [dict get [::didas::measure::parse $output half] half] }
}

test pool-1.1 {five runs on two workers come back in job order} -body {
    halves [::didas::pool::run [jobs {1 2 3 4 5}] 2]
} -result {0.500 1.000 1.500 2.000 2.500}

test pool-1.2 {one worker gives the same outputs} -body {
    halves [::didas::pool::run [jobs {5 4 3}] 1]
} -result {2.500 2.000 1.500}

test pool-1.3 {more workers than jobs} -body {
    halves [::didas::pool::run [jobs {2 4}] 8]
} -result {1.000 2.000}

test pool-1.4 {each run leaves its output in its folder} -body {
    ::didas::pool::run [jobs {1 2}] 2
    list [file exists [file join $work run_0 ngspice.out]] [file exists [file join $work run_1 ngspice.out]]
} -result {1 1}

test pool-2.1 {a failing run stops the step with its deck named} -body {
    ::didas::pool::run [jobs {1 2 3} 1] 2
} -returnCodes error -match glob -result {pool: *run_1*deck.sp}

test pool-2.2 {a failing first run fails on one worker too} -body {
    ::didas::pool::run [jobs {1 2 3} 0] 1
} -returnCodes error -match glob -result {pool: *run_0*deck.sp}

test pool-2.3 {no worker fails} -body {
    ::didas::pool::run [jobs {1}] 0
} -returnCodes error -match glob -result {*worker count*}

test pool-2.4 {a worker count that is not a number fails} -body {
    ::didas::pool::run [jobs {1}] two
} -returnCodes error -match glob -result {*worker count*}

test pool-2.5 {a missing deck fails} -body {
    ::didas::pool::run [list [dict create deck [file join $work none.sp] folder [file join $work none]]] 1
} -returnCodes error -match glob -result {pool: *none.sp}

test pool-3.1 {the core count is a whole number of 1 or more} -body {
    set count [::didas::pool::cores]
    expr {[string is entier -strict $count] && $count >= 1}
} -result 1

cleanupTests
