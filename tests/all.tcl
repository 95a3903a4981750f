#!/usr/bin/env tclsh
# =============================================================================
# all.tcl  Runs every test file and sums the results
# =============================================================================

set runner [file normalize [info script]]

# ---------------------------------------------------------------- child mode
# One test file in its own interpreter, with the verbosity the parent parses.

if {[lindex $argv 0] eq "-child"} {
    set file [lindex $argv 1]
    set argv {}
    set argc 0
    set argv0 $file
    package require tcltest
    ::tcltest::configure -verbose {pass skip error}
    fconfigure stdout -buffering line
    if {[catch {source $file}]} {
        puts "all.tcl: [file tail $file] stopped: $::errorInfo"
        exit 3
    }
    exit 0
}

# ---------------------------------------------------------------- settings

set directory [file dirname $runner]
set misses    [file join $directory misses.txt]

# A skip by any other constraint counts as a failure.
set listed_constraints {}

proc usage {} {
    puts stderr "usage: all.tcl ?-directory DIR? ?-misses FILE?"
    exit 2
}

if {[llength $argv] % 2 != 0} { usage }
foreach {option value} $argv {
    switch -- $option {
        -directory { set directory $value }
        -misses    { set misses    $value }
        default    { usage }
    }
}

# ---------------------------------------------------------------- test names
# A test is named GROUP-N.M, optionally with -WORD after it, where GROUP is
# its file's name with '_' written as '-'.  Listed misses name whole tests.

proc grouped {name {file ""}} {
    set group {[a-z0-9]+(?:-[a-z0-9]+)*}
    if {$file ne ""} {
        set group [string map {_ -} [file rootname [file tail $file]]]
    }
    regexp "^${group}-\\d+\\.\\d+(?:-\\w+)?\$" $name
}

# ---------------------------------------------------------------- listed misses

proc read_misses {path} {
    if {![file readable $path]} {
        error "cannot read the list of misses '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set result {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path line $number names no reason: '$line'"
        }
        if {![grouped $name]} {
            error "$path line $number names '$name', not a grouped test name such as size-7.4"
        }
        if {[dict exists $result $name]} {
            error "$path line $number lists '$name' twice"
        }
        dict set result $name $reason
    }
    return $result
}

# ---------------------------------------------------------------- running

proc collect {channel} {
    if {[gets $channel line] >= 0} {
        append ::run(output) $line \n
    } elseif {[eof $channel]} {
        fileevent $channel readable {}
        set ::run(done) eof
    }
}

# Returns the output and the exit status (a number or killed).
proc run_file {path} {
    global runner
    set ::run(output) ""
    set ::run(done)   ""
    set channel [open |[list [info nameofexecutable] $runner -child $path 2>@1] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list collect $channel]
    vwait ::run(done)

    set status 0
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status killed }
            default     { set status "error ($message)" }
        }
    }
    return [list $::run(output) $status]
}

# ---------------------------------------------------------------- parsing

proc parse {output} {
    set counts      [dict create summaries 0 total 0 passed 0 skipped 0 failed 0]
    set constraints {}
    set passes      {}
    set failures    {}
    set blocks      {}
    set block       ""
    set in_skips    0
    foreach line [split $output \n] {
        if {$block ne ""} {
            dict append blocks $block "$line\n"
            if {$line eq "==== $block FAILED"} {
                if {$block ni $failures} { lappend failures $block }
                set block ""
            }
            continue
        }
        if {$in_skips} {
            if {[regexp {^\t(\d+)\t(.+)$} $line -> count constraint]} {
                dict incr constraints $constraint $count
                continue
            }
            set in_skips 0
        }
        if {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} \
                 $line -> total passed skipped failed]} {
            dict incr counts summaries
            foreach key {total passed skipped failed} {
                dict incr counts $key [set $key]
            }
        } elseif {$line eq "Number of tests skipped for each constraint:"} {
            set in_skips 1
        } elseif {[regexp {^\+\+\+\+ (.+) PASSED$} $line -> name]} {
            lappend passes $name
        } elseif {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            set block $name
            dict set blocks $name "$line\n"
        }
    }
    return [dict merge $counts [dict create constraints $constraints passes $passes \
                                    failures $failures blocks $blocks]]
}

# ---------------------------------------------------------------- judging

proc report_miss {name} {
    global listed
    puts "miss: $name ([dict get $listed $name])"
}

proc tail_of {output count} {
    set lines [split [string trimright $output \n] \n]
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

if {[catch {read_misses $misses} listed]} {
    puts "all.tcl: $listed"
    puts "0 passed, 1 failed"
    exit 1
}

set passed  0
set failed  0
set skipped 0
set seen    {}
set files   [lsort [glob -nocomplain -directory $directory *.test]]
if {[llength $files] == 0} {
    puts "all.tcl: no test files in $directory"
    puts "0 passed, 1 failed"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    lassign [run_file $file] output status
    set result [parse $output]
    set problems {}
    set notes    {}

    # named results
    set file_failed 0
    foreach test [dict get $result failures] {
        lappend seen $test
        if {[dict exists $listed $test]} {
            report_miss $test
        } else {
            puts -nonewline [dict get $result blocks $test]
            incr file_failed
        }
    }
    foreach test [dict get $result passes] {
        lappend seen $test
        if {[dict exists $listed $test]} {
            puts "listed miss passes: $test ([dict get $listed $test]), narrow the list"
        }
    }

    # names
    foreach test [concat [dict get $result passes] [dict get $result failures]] {
        if {![grouped $test $name]} {
            incr file_failed
            lappend notes "test '$test' is not named [string map {_ -} [file rootname $name]]-N.M"
        }
    }

    # counts
    if {[dict get $result summaries] == 0} {
        set file_passed  [llength [dict get $result passes]]
        set file_skipped 0
        lappend problems "printed no counts (exit status $status)"
    } else {
        set file_passed [dict get $result passed]
        set unnamed [expr {[dict get $result failed] - [llength [dict get $result failures]]}]
        if {$unnamed > 0} {
            incr file_failed $unnamed
            lappend notes "$unnamed failures without a name"
        }
        set allowed 0
        set others  {}
        dict for {constraint count} [dict get $result constraints] {
            if {$constraint in $listed_constraints} {
                incr allowed $count
            } else {
                lappend others $constraint
            }
        }
        set file_skipped [expr {min($allowed, [dict get $result skipped])}]
        set unlisted [expr {[dict get $result skipped] - $file_skipped}]
        if {$unlisted > 0} {
            incr file_failed $unlisted
            lappend notes "$unlisted skipped by constraints not listed ([join $others {, }])"
        }
        if {[dict get $result total] == 0} {
            lappend problems "ran no tests"
        }
        if {$status ne "0" && !($status eq "1" && [dict get $result failed] > 0)} {
            lappend problems "exit status $status"
        }
    }

    if {[llength $problems] > 0} {
        incr file_failed
    }
    if {[llength $problems] + [llength $notes] > 0} {
        puts "---- $name: [join [concat $problems $notes] {, }]"
        puts [tail_of $output 20]
        puts "----"
    }
    puts "$name: $file_passed passed, $file_failed failed, $file_skipped skipped"
    incr passed  $file_passed
    incr failed  $file_failed
    incr skipped $file_skipped
}

dict for {test reason} $listed {
    if {$test ni $seen} {
        puts "listed miss not run: $test ($reason)"
    }
}

puts "skipped by listed constraints: $skipped"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
