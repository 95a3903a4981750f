# =============================================================================
# measure.test  Parsing and comparison of printed figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

# ---------------------------------------------------------------- parse
test measure-1.1 {one figure among other lines} -body {
    ::didas::measure::parse "Doing analysis\nvref_offset_mv = -0.0123\n" vref_offset_mv
} -result {vref_offset_mv -0.0123}

test measure-1.2 {a wanted figure that is not printed fails} -body {
    ::didas::measure::parse "vcm_error_mv = 0.1\n" vref_offset_mv
} -returnCodes error -match glob -result {*'vref_offset_mv' is missing*}

test measure-1.3 {a figure printed as text fails} -body {
    ::didas::measure::parse "vref_offset_mv = 1.2.3\n" vref_offset_mv
} -returnCodes error -match glob -result {*not a number*}

test measure-1.4 {a figure printed as nan fails} -body {
    ::didas::measure::parse "vref_offset_mv = nan\n" vref_offset_mv
} -returnCodes error -match glob -result {*not a number*}

test measure-1.5 {a figure printed twice fails} -body {
    ::didas::measure::parse "vref_offset_mv = 1\nvref_offset_mv = 2\n" vref_offset_mv
} -returnCodes error -match glob -result {*printed twice*}

test measure-1.6 {empty output fails} -body {
    ::didas::measure::parse "" vref_offset_mv
} -returnCodes error -match glob -result {*missing*}

# ---------------------------------------------------------------- within
test measure-2.1 {a difference at the limit agrees} -body {
    ::didas::measure::within 0.25 0.05 0.2
} -result 1

test measure-2.2 {just past the limit, first value greater} -body {
    ::didas::measure::within 0.2501 0.05 0.2
} -result 0

test measure-2.3 {just past the limit, second value greater} -body {
    ::didas::measure::within 0.05 0.2501 0.2
} -result 0

test measure-2.4 {the sign of the difference does not matter} -body {
    list [::didas::measure::within -0.1 0.09 0.2] [::didas::measure::within 0.09 -0.1 0.2]
} -result {1 1}

test measure-2.5 {a value that is not a number fails} -body {
    ::didas::measure::within 0.1 abc 0.2
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- ngspice
test measure-3.1 {a deck that ngspice cannot run fails} -setup {
    set folder [file join $root build tests measure]
    file mkdir $folder
    set deck [file join $folder broken.sp]
    set channel [open $deck w]
    puts $channel "* broken\nX1 a b nosuchsubcircuit\n.control\nop\n.endc\n.end"
    close $channel
} -body {
    ::didas::measure::ngspice $deck $folder
} -returnCodes error -match glob -result {measure: *}

# ---------------------------------------------------------------- corners
set limits [file join $root signoff dual_refbuf.limits.toml]

test measure-4.1 {a corner of the limits file gives its process, supply and temperature} -body {
    set corner [::didas::measure::corner $limits fs_cold]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {fs 3.0 -40}

test measure-4.2 {a corner that is not in the limits file fails} -body {
    ::didas::measure::corner $limits nokit_cold
} -returnCodes error -result {measure: corner 'nokit_cold' is not in the limits file}

test measure-4.3 {a missing limits file fails} -body {
    ::didas::measure::corner [file join $root build no_such_limits.toml] tt
} -returnCodes error -match glob -result {measure: cannot read limits file *}

test measure-4.4 {a corner without its supply fails} -setup {
    set folder [file join $root build tests measure]
    file mkdir $folder
    set path [file join $folder limits.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"
    close $channel
} -body {
    ::didas::measure::corner $path tt
} -returnCodes error -result {measure: corner 'tt' has no vdd}

cleanupTests
