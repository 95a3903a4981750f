# =============================================================================
# settle.test  Settling figures from synthetic waveforms
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work [file join $root build tests settle]
file mkdir $work

# ---------------------------------------------------------------- waveforms
# Events every 5 us from 2 us, sampled every 10 ns up to one period past the
# last event.  Each output is flat at its level except for the bumps given
# as {column event offset_us height_mv}: one sample at event + offset.

set step 10e-9

proc synthetic {events bumps {levels {}}} {
    global step
    set base [dict merge {vref_in 1.0 out_full 1.0 out_step 1.0 out_low 0.5 out_high 0.5} $levels]
    set stop [expr {2e-6 + 5e-6 * $events}]
    set count [expr {int(round($stop / $step))}]
    set marks {}
    foreach bump $bumps {
        lassign $bump column event offset height
        set index [expr {int(round((2e-6 + 5e-6 * $event + $offset * 1e-6) / $step))}]
        dict lappend marks $column $index $height
    }
    set table {}
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        set phase 0.0
        if {$time > 2e-6 + 1e-12 && $time < $stop - 1e-12} {
            set since [expr {fmod($time - 2e-6 + 1e-12, 5e-6)}]
            if {$since > 2e-12 && $since < 4.7e-6} { set phase 1.0 }
        }
        dict lappend table time $time
        dict lappend table share $phase
        foreach column {vref_in out_full out_step out_low out_high} {
            set value [dict get $base $column]
            if {[dict exists $marks $column]} {
                foreach {index height} [dict get $marks $column] {
                    if {$index == $i} { set value [expr {$value + $height * 1e-3}] }
                }
            }
            dict lappend table $column $value
        }
    }
    return $table
}

proc write_table {path table} {
    set columns {time share vref_in out_full out_step out_low out_high}
    set channel [open $path w]
    puts $channel " time v(share) v(vref_in) v(out_full) v(out_step) v(out_low) v(out_high)"
    set count [llength [dict get $table time]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns { lappend row [format %.12e [lindex [dict get $table $column] $i]] }
        puts $channel " [join $row {  }]"
    }
    close $channel
}

proc figure {table name} {
    format %.4f [dict get [::didas::settle::figures $table] $name]
}

proc post {arguments} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches settle.tcl] {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

# ---------------------------------------------------------------- window edges

test settle-1.1 {a flat waveform gives zero figures} -body {
    set table [synthetic 5 {}]
    list [figure $table vref_residual_mv] [figure $table vref_level_mv] [figure $table vcm_residual_mv] \
         [figure $table events]
} -result {0.0000 0.0000 0.0000 5.0000}

test settle-1.2 {a bump 20 ns before the 2 us edge is outside the window} -body {
    figure [synthetic 5 {{out_full 2 1.98 0.6}}] vref_residual_mv
} -result 0.0000

test settle-1.3 {a bump 20 ns after the 2 us edge is inside the window} -body {
    figure [synthetic 5 {{out_full 2 2.02 0.6}}] vref_residual_mv
} -result 0.6000

test settle-1.4 {the residual does not count the first event} -body {
    set table [synthetic 5 {{out_full 0 3.0 0.8}}]
    list [figure $table vref_residual_mv] [figure $table vref_offset_mv]
} -result {0.0000 0.0000}

test settle-1.5 {the level counts the first event} -body {
    figure [synthetic 5 {{out_step 0 3.0 0.8}}] vref_level_mv
} -result 0.8000

test settle-1.6 {the final value is the last sample before the next event} -body {
    set table [synthetic 5 {{out_full 4 5.0 0.3}}]
    list [figure $table vref_residual_mv] [figure $table vref_offset_mv]
} -result {0.3000 0.3000}

test settle-1.7 {a sample just after the next event belongs to no window before 2 us} -body {
    figure [synthetic 5 {{out_full 2 5.01 0.3}}] vref_residual_mv
} -result 0.0000

test settle-1.8 {the loaded offset is the last final against VREF_IN} -body {
    figure [synthetic 5 {{out_full 4 5.0 -1.2}}] vref_offset_mv
} -result -1.2000

test settle-1.9 {a dip after the first event sets the droop against its idle level} -body {
    figure [synthetic 5 {{out_full 0 0.5 -47.5}}] vref_droop_mv
} -result 47.5000

# ---------------------------------------------------------------- largest of unequal values

test settle-2.1 {the larger residual comes first} -body {
    figure [synthetic 5 {{out_full 1 3.0 0.3} {out_full 3 3.0 -0.2}}] vref_residual_mv
} -result 0.3000

test settle-2.2 {the larger residual comes second} -body {
    figure [synthetic 5 {{out_full 1 3.0 0.2} {out_full 3 3.0 -0.3}}] vref_residual_mv
} -result 0.3000

test settle-2.3 {the worse VCM load is the low one} -body {
    set table [synthetic 5 {{out_low 2 3.0 0.41} {out_high 2 3.0 0.22}}]
    list [figure $table vcm_residual_mv] [figure $table vcm_residual_low_mv] [figure $table vcm_residual_high_mv]
} -result {0.4100 0.4100 0.2200}

test settle-2.4 {the worse VCM load is the high one} -body {
    set table [synthetic 5 {{out_low 2 3.0 0.22} {out_high 2 3.0 -0.41}}]
    list [figure $table vcm_residual_mv] [figure $table vcm_residual_low_mv] [figure $table vcm_residual_high_mv]
} -result {0.4100 0.2200 0.4100}

test settle-2.5 {the larger level comes first or second} -body {
    list [figure [synthetic 5 {{out_step 0 2.5 0.45} {out_step 4 2.5 0.15}}] vref_level_mv] \
         [figure [synthetic 5 {{out_step 0 2.5 0.15} {out_step 4 2.5 -0.45}}] vref_level_mv]
} -result {0.4500 0.4500}

test settle-2.6 {the largest of a list, in either order} -body {
    list [::didas::measure::largest {0.2 0.5 0.1}] [::didas::measure::largest {0.5 0.2 0.1}] \
         [::didas::measure::largest {0.1 0.2 0.5}]
} -result {0.5 0.5 0.5}

test settle-2.7 {the largest of no values fails} -body {
    ::didas::measure::largest {}
} -returnCodes error -match glob -result {*no value*}

# ---------------------------------------------------------------- just past the row

test settle-3.1 {a residual just past 0.49 mV reads past it} -body {
    expr {[dict get [::didas::settle::figures [synthetic 5 {{out_full 3 2.5 0.4905}}]] vref_residual_mv] > 0.49}
} -result 1

test settle-3.2 {a residual just inside 0.49 mV reads inside it} -body {
    expr {[dict get [::didas::settle::figures [synthetic 5 {{out_full 3 2.5 0.4895}}]] vref_residual_mv] <= 0.49}
} -result 1

# ---------------------------------------------------------------- events

test settle-4.1 {fewer than four events fail} -body {
    ::didas::settle::figures [synthetic 3 {}]
} -returnCodes error -match glob -result {*3 events found*}

test settle-4.2 {unevenly spaced events fail} -body {
    set table [synthetic 5 {}]
    set phase [dict get $table share]
    set index [expr {int(round(12.2e-6 / $step))}]
    lset phase $index 0.0
    dict set table share $phase
    ::didas::settle::figures $table
} -returnCodes error -match glob -result {*comes after*}

test settle-4.3 {a waveform that ends inside the last window fails} -body {
    set table [synthetic 5 {}]
    foreach column [dict keys $table] {
        dict set table $column [lrange [dict get $table $column] 0 end-50]
    }
    ::didas::settle::figures $table
} -returnCodes error -match glob -result {*ends before*}

test settle-4.4 {no switching at all fails} -body {
    set table [synthetic 5 {}]
    dict set table share [lrepeat [llength [dict get $table share]] 0.0]
    ::didas::settle::figures $table
} -returnCodes error -match glob -result {*0 switching events*}

# ---------------------------------------------------------------- reading

set good [file join $work good.dat]
write_table $good [synthetic 5 {{out_full 2 2.5 0.25}}]

test settle-5.1 {a written table reads back to the same figure} -body {
    format %.4f [dict get [::didas::settle::figures [::didas::settle::read_table $good $::didas::settle::columns]] vref_residual_mv]
} -result 0.2500

test settle-5.2 {a missing file fails} -body {
    ::didas::settle::read_table [file join $work none.dat] $::didas::settle::columns
} -returnCodes error -match glob -result {*cannot read*}

test settle-5.3 {a field that is not a number fails} -body {
    set path [file join $work garbled.dat]
    set channel [open $good r]; set text [read $channel]; close $channel
    set lines [split $text \n]
    lset lines 40 [string map {e-01 e-0x} [lindex $lines 40]]
    set channel [open $path w]; puts -nonewline $channel [join $lines \n]; close $channel
    ::didas::settle::read_table $path $::didas::settle::columns
} -returnCodes error -match glob -result {*not a number*}

test settle-5.4 {a truncated row fails} -body {
    set path [file join $work truncated.dat]
    set channel [open $good r]; set text [read $channel]; close $channel
    set text [string range $text 0 end-40]
    set channel [open $path w]; puts -nonewline $channel $text; close $channel
    ::didas::settle::read_table $path $::didas::settle::columns
} -returnCodes error -match glob -result {*fields, not 7*}

test settle-5.5 {a missing column fails} -body {
    set path [file join $work column.dat]
    set channel [open $good r]; set text [read $channel]; close $channel
    set channel [open $path w]; puts -nonewline $channel [string map {v(out_low) v(out_other)} $text]; close $channel
    ::didas::settle::read_table $path $::didas::settle::columns
} -returnCodes error -match glob -result {*no column 'out_low'*}

test settle-5.6 {a time that does not rise fails} -body {
    set path [file join $work time.dat]
    set channel [open $good r]; set text [read $channel]; close $channel
    set lines [split $text \n]
    lset lines 3 [lindex $lines 2]
    set channel [open $path w]; puts -nonewline $channel [join $lines \n]; close $channel
    ::didas::settle::read_table $path $::didas::settle::columns
} -returnCodes error -match glob -result {*does not rise*}

test settle-5.7 {a header alone fails} -body {
    set path [file join $work empty.dat]
    set channel [open $path w]
    puts $channel " time v(share) v(vref_in) v(out_full) v(out_step) v(out_low) v(out_high)"
    close $channel
    ::didas::settle::read_table $path $::didas::settle::columns
} -returnCodes error -match glob -result {*no waveform*}

# ---------------------------------------------------------------- post script

test settle-6.1 {the post script prints every figure of a good table} -body {
    lassign [post [list $good]] status output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = \S+$} $line -> name]} { lappend names $name }
    }
    list $status [lsort $names]
} -result {0 {events vcm_residual_high_mv vcm_residual_low_mv vcm_residual_mv vref_droop_mv vref_level_mv vref_offset_mv vref_residual_mv}}

test settle-6.2 {the post script fails on a missing table and prints no figure} -body {
    lassign [post [list [file join $work none.dat]]] status output
    list $status [regexp {=} $output]
} -result {1 0}

test settle-6.3 {the post script fails on a garbled table and prints no figure} -body {
    lassign [post [list [file join $work garbled.dat]]] status output
    list $status [regexp {=} $output]
} -result {1 0}

test settle-6.4 {the post script reads settle.dat in SIGNOFF_DIR} -body {
    set folder [file join $work run]
    file mkdir $folder
    file copy -force $good [file join $folder settle.dat]
    set ::env(SIGNOFF_DIR) $folder
    lassign [post {}] status output
    unset ::env(SIGNOFF_DIR)
    list $status [regexp {vref_residual_mv = 0.25\M} $output]
} -result {0 1}

cleanupTests
