# =============================================================================
# closure.test  Sizing closure of didas size at 9 and 10 bits
# =============================================================================
# Each case runs the whole closure on the top cell's schematic at every
# corner (the 10-bit record took 90 ngspice runs), so `make test-slow` runs
# this file and CI does not.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root didas]
package require didas

set work      [file join $root build tests closure]
set datasheet [file join $root cace dual_refbuf.yaml]
set margin    [dict get $::didas::size::rules margin]
set workers   [::didas::pool::cores]
file mkdir $work

# ---------------------------------------------------------------- running
# A copy of the datasheet at a resolution, closed in its own folder.
# Returns the exit status and the closing line of the record's log.

proc closed {bits} {
    global root work datasheet workers
    set channel [open $datasheet r]
    set text [read $channel]
    close $channel
    set old "    unit: bit\n    typical: 10"
    if {[string first $old $text] < 0} { error "the datasheet holds no resolution of 10 bits" }
    set text [string map [list $old "    unit: bit\n    typical: $bits"] $text]
    set folder [file join $work n$bits]
    file delete -force $folder
    file mkdir $folder
    set copy [file join $folder datasheet.yaml]
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel

    set record [file join $folder closure.tcl]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $root bin didas] size $copy \
                    -closure [file join $folder runs] -j $workers -record $record \
                    -o [file join $folder sizing.tcl] > [file join $folder size.txt] \
                    2> [file join $folder errors.txt]} message options]} {
        set status 1
    }
    if {$status} { return [list $status ""] }
    lassign [::didas::size::read_record $record] knobs log
    return [list $status [lindex $log end]]
}

proc residual {line} {
    if {![regexp {closed at (\d+) units: worst \S+ ([0-9.]+) mV at (\S+)} $line -> units value corner]} {
        error "no closing line in the closure log: '$line'"
    }
    return $value
}

# ---------------------------------------------------------------- cases
# Design review, finding 5: the closure's target follows N, so a 9-bit
# datasheet closes on a residual that the 10-bit row cannot take.

test closure-1.1 {at 10 bits the worst-corner residual is at most 0.49 mV / m} -body {
    lassign [closed 10] status line
    list $status [expr {$status == 0 && [residual $line] <= 0.49 / $margin}]
} -result {0 1}

test closure-1.2 {at 9 bits the worst-corner residual is above 0.6 mV} -body {
    lassign [closed 9] status line
    list $status [expr {$status == 0 && [residual $line] > 0.6}]
} -result {0 1}

cleanupTests
