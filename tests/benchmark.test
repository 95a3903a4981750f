# =============================================================================
# benchmark.test  Tests of the refusals of didas-benchmark
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root      [file dirname [file dirname [file normalize [info script]]]]
set benchmark [file join $root bin didas-benchmark]
set work      [file join $root build benchmark]

# ---------------------------------------------------------------- procedures
# Runs the command and returns its exit status and its output.

proc run {args} {
    global benchmark
    set status 0
    if {[catch {exec [info nameofexecutable] $benchmark {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# ---------------------------------------------------------------- bad input
# A refusal comes before the benchmark folder is emptied.

foreach {number workers} {1 0 2 abc 3 -1 4 1.5} {
    test benchmark-1.$number "WORKERS $workers is refused in one line before any work" -setup {
        file mkdir $work
        set marker [file join $work marker.txt]
        set channel [open $marker w]; close $channel
    } -body {
        list {*}[run $workers] [file exists $marker]
    } -cleanup {
        file delete $marker
    } -result [list 1 "didas-benchmark: WORKERS is '$workers', not a whole number of 1 or more" 1]
}

test benchmark-1.5 {two arguments print the usage and exit 1} -body {
    run 1 2
} -result {1 {usage: didas-benchmark ?WORKERS?}}

cleanupTests
