# =============================================================================
# runner.test  Tests of the test runner all.tcl
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root tests all.tcl]
set inputs [file join $root tests cases runner]
set work   [file join $root build tests runner]

# ---------------------------------------------------------------- helpers
# Copies the named runner inputs into a fresh folder and runs all.tcl on it.
# Returns the exit status and the last line printed.

proc run_on {name files {misses ""}} {
    global runner inputs work
    set directory [file join $work $name]
    file delete -force $directory
    file mkdir $directory
    foreach file $files {
        file copy [file join $inputs $file] $directory
    }
    if {$misses eq ""} {
        set misses [file join $directory misses.txt]
        set channel [open $misses w]
        puts $channel "# no listed misses"
        close $channel
    }
    set log [file join $work $name.out]
    set status 0
    if {[catch {exec [info nameofexecutable] $runner -directory $directory -misses $misses >& $log} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return [list $status [lindex [split [string trimright $output \n] \n] end] $output]
}

proc summary {result} {
    lrange $result 0 1
}

# ---------------------------------------------------------------- counts

test runner-1.1 {passing tests close on the plain count line} -body {
    summary [run_on pass {pass.test}]
} -result {0 {2 passed, 0 failed}}

test runner-1.2 {a failing test gives a non-zero exit and is counted} -body {
    summary [run_on fail {fail.test}]
} -result {1 {1 passed, 1 failed}}

test runner-1.3 {counts add over files in both orders} -body {
    list [summary [run_on order1 {fail.test pass.test}]] \
         [lindex [run_on order2 {pass.test fail.test}] 1]
} -result {{1 {3 passed, 1 failed}} {3 passed, 1 failed}}

# ---------------------------------------------------------------- files that cannot be judged

test runner-2.1 {a file that stops before its counts fails} -body {
    summary [run_on crash {crash.test}]
} -result {1 {1 passed, 1 failed}}

test runner-2.2 {a file without tcltest counts fails} -body {
    summary [run_on nocounts {nocounts.test}]
} -result {1 {0 passed, 1 failed}}

test runner-2.3 {a skip by an unlisted constraint fails} -body {
    summary [run_on skip {skip.test}]
} -result {1 {1 passed, 1 failed}}

test runner-2.4 {a file that exits non-zero after passing fails} -body {
    summary [run_on status {status.test}]
} -result {1 {1 passed, 1 failed}}

test runner-2.5 {a folder without test files fails} -body {
    summary [run_on empty {}]
} -result {1 {0 passed, 1 failed}}

# ---------------------------------------------------------------- listed misses

test runner-3.1 {a listed failing test is printed as a miss and does not fail} -body {
    set result [run_on miss {miss.test} [file join $inputs misses.txt]]
    list [summary $result] \
         [regexp -line {^miss: miss-1.1 } [lindex $result 2]] \
         [regexp -line {^listed miss passes: miss-1.2 } [lindex $result 2]] \
         [regexp -line {^listed miss not run: gone-1.1 } [lindex $result 2]]
} -result {{0 {1 passed, 0 failed}} 1 1 1}

test runner-3.2 {a missing list of misses fails} -body {
    summary [run_on nolist {pass.test} [file join $work no_such_misses.txt]]
} -result {1 {0 passed, 1 failed}}

test runner-3.3 {a list entry without a reason fails} -body {
    file mkdir $work
    set path [file join $work garbled_misses.txt]
    set channel [open $path w]
    puts $channel "pass-1.1"
    close $channel
    summary [run_on garbled {pass.test} $path]
} -result {1 {0 passed, 1 failed}}

test runner-3.4 {a list entry that is not a grouped test name fails} -body {
    file mkdir $work
    set path [file join $work ungrouped_misses.txt]
    set channel [open $path w]
    puts $channel "extracted-netlist  an ungrouped name"
    close $channel
    summary [run_on ungrouped_list {pass.test} $path]
} -result {1 {0 passed, 1 failed}}

test runner-3.5 {a listed miss matches the whole name, not its first characters} -body {
    file mkdir $work
    set path [file join $work prefix_misses.txt]
    set channel [open $path w]
    puts $channel "prefix-1.1  a shorter name than the failing prefix-1.10"
    close $channel
    set result [run_on prefix {prefix.test} $path]
    list [summary $result] [regexp -line {^listed miss not run: prefix-1.1 } [lindex $result 2]]
} -result {{1 {1 passed, 1 failed}} 1}

# ---------------------------------------------------------------- test names

test runner-4.1 {a test outside its file's group fails, one count for each} -body {
    set result [run_on ungrouped {ungrouped.test}]
    list [summary $result] \
         [regexp {test 'extracted-netlist' is not named ungrouped-N.M} [lindex $result 2]] \
         [regexp {test 'pass-1.1' is not named ungrouped-N.M} [lindex $result 2]]
} -result {{1 {3 passed, 2 failed}} 1 1}

cleanupTests
