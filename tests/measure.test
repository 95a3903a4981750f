# =============================================================================
# measure.test  Parsing and comparison of printed figures
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

# ---------------------------------------------------------------- parse
test parse-plain {one figure among other lines} -body {
    ::didas::measure::parse "Doing analysis\nvref_offset_mv = -0.0123\n" vref_offset_mv
} -result {vref_offset_mv -0.0123}

test parse-missing {a wanted figure that is not printed fails} -body {
    ::didas::measure::parse "vcm_error_mv = 0.1\n" vref_offset_mv
} -returnCodes error -match glob -result {*'vref_offset_mv' is missing*}

test parse-garbled {a figure printed as text fails} -body {
    ::didas::measure::parse "vref_offset_mv = 1.2.3\n" vref_offset_mv
} -returnCodes error -match glob -result {*not a number*}

test parse-nan {a figure printed as nan fails} -body {
    ::didas::measure::parse "vref_offset_mv = nan\n" vref_offset_mv
} -returnCodes error -match glob -result {*not a number*}

test parse-twice {a figure printed twice fails} -body {
    ::didas::measure::parse "vref_offset_mv = 1\nvref_offset_mv = 2\n" vref_offset_mv
} -returnCodes error -match glob -result {*printed twice*}

test parse-empty {empty output fails} -body {
    ::didas::measure::parse "" vref_offset_mv
} -returnCodes error -match glob -result {*missing*}

# ---------------------------------------------------------------- within
test within-edge {a difference at the limit agrees} -body {
    ::didas::measure::within 0.25 0.05 0.2
} -result 1

test within-past-first {just past the limit, first value greater} -body {
    ::didas::measure::within 0.2501 0.05 0.2
} -result 0

test within-past-second {just past the limit, second value greater} -body {
    ::didas::measure::within 0.05 0.2501 0.2
} -result 0

test within-negative {the sign of the difference does not matter} -body {
    list [::didas::measure::within -0.1 0.09 0.2] [::didas::measure::within 0.09 -0.1 0.2]
} -result {1 1}

test within-garbled {a value that is not a number fails} -body {
    ::didas::measure::within 0.1 abc 0.2
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- ngspice
test ngspice-failure {a deck that ngspice cannot run fails} -setup {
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

test corner-known {a corner of the limits file gives its process, supply and temperature} -body {
    set corner [::didas::measure::corner $limits fs_cold]
    list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]
} -result {fs 3.0 -40}

test corner-unknown {a corner that is not in the limits file fails} -body {
    ::didas::measure::corner $limits nokit_cold
} -returnCodes error -result {measure: corner 'nokit_cold' is not in the limits file}

test corner-no-file {a missing limits file fails} -body {
    ::didas::measure::corner [file join $root build no_such_limits.toml] tt
} -returnCodes error -match glob -result {measure: cannot read limits file *}

test corner-no-supply {a corner without its supply fails} -setup {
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
