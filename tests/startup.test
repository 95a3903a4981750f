# =============================================================================
# startup.test  Power-up of the schematic core at every corner
# =============================================================================
# Source stepping in ngspice can end on an operating point with a stage
# off, so the core is powered up from zero in a transient: every output
# must reach its level, not a second state.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set limits   [file join $root signoff dual_refbuf.limits.toml]
set work     [file join $root build tests startup]
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set corners  {tt ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
set names    {vref_half_mv vcm_half_mv vref_end_mv vcm_end_mv}
file delete -force $work
file mkdir $work

proc jobs {} {
    global root work combined limits corners
    set channel [open [file join $root tests cases startup.sp] r]
    set template [read $channel]
    close $channel
    set result {}
    foreach corner $corners {
        set fields [::didas::measure::corner $limits $corner]
        set res [expr {[dict exists $fields res] ? [dict get $fields res] : "nom"}]
        set cap [expr {[dict exists $fields cap] ? [dict get $fields cap] : "nom"}]
        set rescap [dict get {nom res_typical__cap_typical high res_high__cap_high low res_low__cap_low} $res]
        set folder [file join $work $corner]
        file mkdir $folder
        set deck [file join $folder deck.sp]
        set channel [open $deck w]
        puts -nonewline $channel [string map [list @COMBINED@ $combined @PROCESS@ [dict get $fields process] \
            @RES@ $res @CAP@ $cap @RESCAP@ $rescap @XSCHEM@ [file join $root build xschem] \
            @TEMP@ [dict get $fields temp] @VDD@ [dict get $fields vdd]] $template]
        close $channel
        lappend result [dict create deck $deck folder $folder]
    }
    return $result
}

set status [catch {::didas::pool::run [jobs] [::didas::pool::cores]} outputs]

test startup-1.1 {the power-up runs at every corner} -body {
    list $status [llength $outputs]
} -result [list 0 [llength $corners]]

# After 1 ms both outputs stand within 0.5 mV of their levels; a stage left
# off would read hundreds of mV.  The divider's bypass settles VCM with a
# time constant of about 70 us, so VCM is still a few tenths of a mV off
# after 0.5 ms.
test startup-1.2 {both outputs reach their levels within 1 ms at every corner} -body {
    set misses {}
    foreach corner $corners output $outputs {
        set figures [::didas::measure::parse $output $::names]
        puts [format "%-8s after 0.5 ms: VREF_OUT %+.4f mV, VCM %+.4f mV; after 1 ms: %+.4f mV, %+.4f mV" \
                  $corner {*}[lmap name $::names { dict get $figures $name }]]
        foreach name {vref_end_mv vcm_end_mv} {
            if {abs([dict get $figures $name]) > 0.5} { lappend misses "$corner $name [dict get $figures $name]" }
        }
    }
    set misses
} -result {}

cleanupTests
