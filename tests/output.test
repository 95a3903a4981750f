# =============================================================================
# output.test  Tests of the whole-or-nothing output writer
# =============================================================================

package require tcltest
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set scratch [file join $root build tests output-[pid]]
file delete -force $scratch
file mkdir $scratch

# ---------------------------------------------------------------- procedures

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc leftovers {} {
    global scratch
    lsort [glob -nocomplain -tails -directory $scratch -types f *]
}

# ---------------------------------------------------------------- writable

test output-1.1 {a path in a new folder is accepted} -body {
    ::didas::output::writable didas -o [file join $scratch new deeper file.txt]
} -result {}

test output-1.2 {a path under a plain file is refused with the option and the path} -setup {
    set plain [file join $scratch plain.txt]
    set channel [open $plain w]; close $channel
} -body {
    ::didas::output::writable didas -report [file join $plain inner.txt]
} -cleanup {
    file delete $plain
} -returnCodes error -match glob -result {didas: -report '*plain.txt/inner.txt' cannot be written, because '*plain.txt' is not a writable folder}

test output-1.3 {a folder given as the file is refused} -body {
    ::didas::output::writable didas -o $scratch
} -returnCodes error -match glob -result {didas: -o '*' is a folder, not a file}

test output-1.4 {an empty path is refused} -body {
    ::didas::output::writable didas -o ""
} -returnCodes error -result {didas: -o is empty}

# ---------------------------------------------------------------- commit

test output-2.1 {every file is written whole and no partial file stays} -body {
    set first  [file join $scratch a.txt]
    set second [file join $scratch sub b.txt]
    ::didas::output::commit didas [dict create $first "one\n" $second "two\n"]
    list [slurp $first] [slurp $second] [leftovers]
} -cleanup {
    file delete -force $first [file join $scratch sub]
} -result [list "one\n" "two\n" a.txt]

test output-2.2 {one file that cannot be written leaves none of the others} -setup {
    set plain [file join $scratch plain.txt]
    set channel [open $plain w]; close $channel
} -body {
    set first [file join $scratch a.txt]
    set bad   [file join $plain inner.txt]
    set code [catch {::didas::output::commit didas [dict create $first "one\n" $bad "two\n"]} message]
    list $code [string match "didas: cannot write '*inner.txt': *" $message] [leftovers]
} -cleanup {
    file delete -force $plain
} -result {1 1 plain.txt}

test output-2.3 {an existing file keeps its old text when the step fails} -setup {
    set kept [file join $scratch kept.txt]
    set channel [open $kept w]; puts -nonewline $channel "old\n"; close $channel
    set plain [file join $scratch plain.txt]
    set channel [open $plain w]; close $channel
} -body {
    catch {::didas::output::commit didas [dict create $kept "new\n" [file join $plain x.txt] "x\n"]}
    list [slurp $kept] [leftovers]
} -cleanup {
    file delete -force $kept $plain
} -result [list "old\n" {kept.txt plain.txt}]

test output-2.4 {a folder in place of one file leaves none of the files} -setup {
    file mkdir [file join $scratch taken]
} -body {
    set first [file join $scratch a.txt]
    set code [catch {::didas::output::commit didas [dict create $first "one\n" [file join $scratch taken] "x\n"]} message]
    list $code $message [leftovers] [glob -nocomplain -tails -directory [file join $scratch taken] *]
} -cleanup {
    file delete -force [file join $scratch taken]
} -match glob -result {1 {didas: cannot write '*taken', because it is a folder} {} {}}

file delete -force $scratch
cleanupTests
