# =============================================================================
# fingers.test  Schematic against extracted offset at sf and fs
# =============================================================================
# The kit scales each corner's threshold shift by the instance's own W and L,
# so the netlist writes repeated fingers; the extracted layout must then give
# the same DC offset as the schematic at the skewed corners.

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set limit_mv 0.2
set stage    refbuf_stage_vref
set work     [file join $root build tests fingers]
set models   [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# ---------------------------------------------------------------- corners

proc corner {name} {
    ::didas::measure::corner [file join $::root signoff dual_refbuf.limits.toml] $name
}

proc offset {netlist corner tag} {
    set fields [corner $corner]
    set folder [file join $::work $corner $tag]
    file mkdir $folder
    set channel [open [file join $::root tests cases fingers_offset.sp] r]
    set deck [read $channel]
    close $channel
    set deck [string map [list @MODELS@ $::models @PROCESS@ [dict get $fields process] \
        @NETLIST@ $netlist @TEMP@ [dict get $fields temp] @VDD@ [dict get $fields vdd]] $deck]
    set path [file join $folder offset.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set figures [::didas::measure::parse [::didas::measure::ngspice $path $folder] vref_offset_mv]
    return [dict get $figures vref_offset_mv]
}

# ---------------------------------------------------------------- extraction

set extracted [file join $work extracted $stage.spice]
file delete -force [file join $work extracted]
set status [catch {
    exec sh -c {cd "$1" && exec signoff extract signoff/stages.toml "$2" --to "$3"} \
        sh $root $stage [file join $work extracted]
} message]

test fingers-1.1 {a corner that is not in the limits file fails} -body {
    corner nokit_cold
} -returnCodes error -match glob -result {*not in the limits file*}

test fingers-1.2 {signoff extract writes the extracted stage} -body {
    list $status [file exists $extracted]
} -result {0 1}

# ---------------------------------------------------------------- offsets

foreach name {sf_cold sf_hot fs_cold fs_hot} {
    test fingers-2.1-$name "schematic and extracted offsets agree within $limit_mv mV at $name" -body {
        set schematic [offset [file join $root build xschem $stage.spice] $name schematic]
        set layout    [offset $extracted $name extracted]
        puts "$name: schematic [format %.4f $schematic] mV, extracted [format %.4f $layout] mV"
        ::didas::measure::within $schematic $layout $limit_mv
    } -result 1
}

cleanupTests
