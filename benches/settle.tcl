#!/usr/bin/env tclsh
# =============================================================================
# settle.tcl  Prints the settling figures of one settle bench run
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists ::env(SIGNOFF_DIR)]} {
    set path [file join $::env(SIGNOFF_DIR) settle.dat]
} else {
    puts stderr "usage: settle.tcl ?WAVEFORMS?  (or SIGNOFF_DIR set)"
    exit 2
}

if {[catch {
    set table [::didas::settle::read_table $path $::didas::settle::columns]
    set figures [::didas::settle::figures $table]
} message]} {
    puts stderr $message
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
