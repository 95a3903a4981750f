# =============================================================================
# noise.test  Thermal noise sources of res_xhigh_po bodies in the noise bench
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas
source [file join $root benches noise.tcl]

set work   [file join $root build tests noise]
set script [file join $root benches noise.tcl]
set limits [file join $root signoff dual_refbuf.limits.toml]
set cases  [file join $root tests cases]
file delete -force $work
file mkdir $work

set boltzmann 1.380649e-23
set kelvin    300.15
set card      [::didas::resistor::card nom]

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# The corner's header as sign-off writes it: the kit, .temp and vdd
proc header_file {folder} {
    global limits
    set header [::didas::bench::header $limits tt]
    set path [file join $folder header.spice]
    spit $path "[dict get $header text]\n.param vdd=[dict get $header vdd]"
    return $path
}

# ---------------------------------------------------------------- chains
# A chain of count segments of width w and length l from A to ground, with
# the noise sources of the bench script or without them.  Returns the
# figures of tests/cases/noise_segments.sp.

proc chain {tag w l count sources} {
    global work root cases limits
    set folder [file join $work $tag]
    file mkdir $folder
    set nodes [list A]
    for {set i 1} {$i < $count} {incr i} { lappend nodes N$i }
    lappend nodes 0
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines [format "XR%d %s %s 0 sky130_fd_pr__res_xhigh_po_%s l=%s" $i \
                           [lindex $nodes $i] [lindex $nodes [expr {$i + 1}]] [string map {. p} $w] $l]
    }
    set text [join $lines \n]
    if {$sources} {
        set text [dict get [::noise::with_sources $text] text]
    }
    set header [::didas::bench::header $limits tt]
    set deck [string map [list @HEADER@ [dict get $header text] \
                              @SOURCES@ [file join $root benches res_xhigh_po_noise.spice] \
                              @CHAIN@ $text] [slurp [file join $cases noise_segments.sp]]]
    set path [file join $folder deck.sp]
    spit $path $deck
    ::didas::measure::parse [::didas::measure::ngspice $path $folder] {density_nv frequency_khz total_uvrms}
}

# Open-circuit noise of resistance R by hand: density in nV/sqrt(Hz) and
# the total from 1 Hz to 200 kHz in uV
proc hand_density {resistance} {
    expr {1e9 * sqrt(4 * $::boltzmann * $::kelvin * $resistance)}
}

proc hand_total {resistance} {
    expr {1e6 * sqrt(4 * $::boltzmann * $::kelvin * $resistance * (200e3 - 1.0))}
}

# ---------------------------------------------------------------- one divider segment
# 453.5 kohm of the card at tt and 27 C, 184 ohm of which are the heads,
# which the kit already gives their noise.

set segment [::didas::resistor::segment $card 0.69 143.75]

test noise-1.1 {one 0p69 segment with its source: density within 5 % of 4kTR} -body {
    set figures [chain segment 0.69 143.75 1 1]
    list [near [dict get $figures frequency_khz] 1.0 1e-6] \
         [near [dict get $figures density_nv] [hand_density $segment] 0.05]
} -result {1 1}

test noise-1.2 {one 0p69 segment without the source reads under a tenth of 4kTR} -body {
    set figures [chain bare_segment 0.69 143.75 1 0]
    expr {[dict get $figures density_nv] < 0.1 * [hand_density $segment]}
} -result 1

# ---------------------------------------------------------------- the gate-line filter
# Seven 0p35 segments of about 142.9 kohm each, open at one end, so the
# noise is white over the whole band.

set filter [expr {7 * [::didas::resistor::segment $card 0.35 19.4]}]

test noise-2.1 {the 1 Mohm filter with its sources: 1 Hz to 200 kHz within 5 % of sqrt(4kTR x bandwidth)} -body {
    set figures [chain filter 0.35 19.4 7 1]
    list [format %.2f [expr {$filter / 1e6}]] \
         [near [dict get $figures total_uvrms] [hand_total $filter] 0.05]
} -result {1.00 1}

test noise-2.2 {the 1 Mohm filter without its sources reads under a tenth of the hand figure} -body {
    set figures [chain bare_filter 0.35 19.4 7 0]
    expr {[dict get $figures total_uvrms] < 0.1 * [hand_total $filter]}
} -result 1

# ---------------------------------------------------------------- sources per body

proc body_lines {text} {
    regexp -all -line -nocase {^X\S*\s.*\ssky130_fd_pr__res_xhigh_po_\d+p\d+\s} $text
}

proc source_lines {text} {
    regexp -all -line {^Xnoise_\S+ \S+ \S+ res_xhigh_po_noise w=\S+ l=\S+$} $text
}

# Each source follows its body, on the body's r0 and r1, at its width and
# length.  Returns the lines that break this.
proc strays {text} {
    set lines [split $text \n]
    set result {}
    foreach line $lines next [lrange $lines 1 end] {
        if {![regexp -nocase {^(X\S*) (\S+) (\S+) \S+ sky130_fd_pr__res_xhigh_po_(\d)p(\d+) [lL]=(\S+)} \
                  $line -> name r0 r1 units fraction length]} {
            continue
        }
        if {$next ne "Xnoise_$name $r0 $r1 res_xhigh_po_noise w=$units.$fraction l=$length"} {
            lappend result $line
        }
    }
    return $result
}

test noise-3.1 {one source per body in the committed schematic netlists} -body {
    set text ""
    foreach cell {refbuf_divider refbuf_stage_vref refbuf_stage_vcm} {
        append text [slurp [file join $root xschem $cell.spice]]
    }
    set result [::noise::with_sources $text]
    set noisy [dict get $result text]
    list [expr {[body_lines $text] > 0}] \
         [expr {[dict get $result bodies] == [body_lines $text]}] \
         [expr {[source_lines $noisy] == [body_lines $text]}] \
         [strays $noisy]
} -result {1 1 1 {}}

test noise-3.2 {one source per body in the extracted style, a continued line and a shorted dummy} -body {
    set result [::noise::with_sources [slurp [file join $cases noise_extracted.spice]]]
    set noisy [dict get $result text]
    list [dict get $result bodies] [source_lines $noisy] \
         [regexp -line {^Xnoise_X4 mid net_221_22_269_58 res_xhigh_po_noise w=0.69 l=143.75$} $noisy] \
         [regexp -line {^Xnoise_X3 VSS VSS res_xhigh_po_noise w=0.69 l=143.75$} $noisy]
} -result {4 4 1 1}

test noise-3.3 {m=2 gives two sources, the generic device takes its w} -body {
    set result [::noise::with_sources \
        "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 L=143.75 mult=1 m=2\nXR2 B C VSS sky130_fd_pr__res_xhigh_po w=1.41 l=10"]
    list [dict get $result bodies] [lrange [split [dict get $result text] \n] 1 2] \
         [lindex [split [dict get $result text] \n] end]
} -result {3 {{Xnoise_XR1_1 A B res_xhigh_po_noise w=0.69 l=143.75} {Xnoise_XR1_2 A B res_xhigh_po_noise w=0.69 l=143.75}} {Xnoise_XR2 B C res_xhigh_po_noise w=1.41 l=10}}

test noise-3.4 {m=1.5 fails} -body {
    ::noise::with_sources "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 L=143.75 m=1.5"
} -returnCodes error -match glob -result {*m=1.5*}

test noise-3.5 {a length that is not a number fails} -body {
    ::noise::with_sources "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 L=143.75u"
} -returnCodes error -match glob -result {*cannot parse*L=143.75u*}

test noise-3.6 {a variant with its own w, and a width variant the script does not know, fail} -body {
    list [catch {::noise::with_sources "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 w=1 l=10"}] \
         [catch {::noise::with_sources "XR1 A B VSS sky130_fd_pr__res_xhigh_po_wide l=10"}] \
         [catch {::noise::with_sources "XR1 A B VSS sky130_fd_pr__res_xhigh_po l=10"}]
} -result {1 1 1}

test noise-3.7 {a source that would take an instance's name fails} -body {
    ::noise::with_sources "XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=10\nXnoise_XR1 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=10"
} -returnCodes error -match glob -result {*would take the name*}

# ---------------------------------------------------------------- the extracted top cell
# The extracted netlist of the top cell is flat.  Each cell with bodies is
# instantiated once in it, so it holds as many bodies as the schematic
# netlist of the top cell, which carries the cells inside it.

set extracted [file join $work extracted]
set extract_status [catch {
    exec sh -c {cd "$1" && exec signoff extract signoff/dual_refbuf.toml dual_refbuf --to "$2"} \
        sh $root $extracted
} extract_message]

test noise-3.8 {one source per body in the extracted top cell, as many bodies as its schematic holds} -body {
    if {$extract_status} {
        error "signoff extract failed: $extract_message"
    }
    set schematic [slurp [file join $root xschem dual_refbuf.spice]]
    set result [::noise::with_sources [slurp [file join $extracted dual_refbuf.spice]]]
    set noisy [dict get $result text]
    list [expr {[body_lines $schematic] > 0}] \
         [expr {[dict get $result bodies] == [body_lines $schematic]}] \
         [expr {[source_lines $noisy] == [dict get $result bodies]}] \
         [strays $noisy]
} -result {1 1 1 {}}

# ---------------------------------------------------------------- the script

# Runs the bench script as sign-off does.  Returns {status output}.
proc bench {tag netlist {header ""}} {
    global work script
    set folder [file join $work $tag]
    file mkdir $folder
    if {$header eq ""} { set header [header_file $folder] }
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_TEMP 27]
    set status [catch {exec [info nameofexecutable] $script 2>@1} output]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} { unset -nocomplain ::env($name) }
    array set ::env $saved
    return [list $status $output]
}

# The stand-in core of tests/benches.test with its VREF output resistor
# made one 0p69 segment, inside the top cell of the built netlist with its
# MIM arrays, since the bench holds the top cell
set text [slurp [file join $cases standin_core.sp]]
set replaced [regsub {\nROUT +P3 +OUT +20k\n} $text \
                  "\nXROUT P3 OUT VSS sky130_fd_pr__res_xhigh_po_0p69 l=143.75\n" text]
set top [slurp [file join $root build xschem dual_refbuf.spice]]
if {![regexp {(?:^|\n)(\.subckt dual_refbuf .*?\n\.ends dual_refbuf)(?:\n|$)} $top -> cell]} {
    error "the built netlist holds no subcircuit dual_refbuf"
}
append text \n $cell \n
set standin [file join $work standin.spice]
spit $standin $text

test noise-4.1 {the script refuses a netlist without res_xhigh_po} -body {
    bench no_body [file join $cases noise_no_body.spice]
} -match glob -result {1 {*noise.tcl: the netlist holds no res_xhigh_po body*}}

test noise-4.2 {the script refuses a res_xhigh_po line without its substrate node} -body {
    bench garbled [file join $cases noise_garbled.spice]
} -match glob -result {1 {*noise.tcl: cannot parse the res_xhigh_po line 'X2 net_243_885_473_31 mid sky130_fd_pr__res_xhigh_po_0p69 l=143.75'*}}

test noise-4.3 {the script refuses a missing netlist} -body {
    bench missing [file join $work none.spice]
} -match glob -result {1 {*noise.tcl: cannot read*none.spice*}}

test noise-4.4 {the script fails when the header sets no vdd, since the deck's own is taken out} -body {
    set folder [file join $work no_vdd]
    file mkdir $folder
    set header [::didas::bench::header $limits tt]
    spit [file join $folder header.spice] [dict get $header text]
    bench no_vdd $standin [file join $folder header.spice]
} -match glob -result {1 {*noise.tcl: ngspice failed: Undefined parameter \[vdd\]*}}

# ---------------------------------------------------------------- the script on a stand-in core
# Each output figure is the noise of its stage's output resistor on its MIM
# array at tt, as in tests/benches.test.

set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
set cdec   [::didas::size::array_capacitance [dict get $sizing decoupling vref_out] \
                [dict get $::didas::size::rules mim_density] [dict get $::didas::size::rules mim_edge]]

proc hand_rc {resistance} {
    set fc [expr {1.0 / (2 * acos(-1) * $resistance * $::cdec)}]
    set power [expr {4 * $::boltzmann * $::kelvin * $resistance * $fc * (atan(200e3 / $fc) - atan(1.0 / $fc))}]
    return [expr {1e6 * sqrt($power)}]
}

test noise-5.1 {the script on the stand-in core in the top cell: VREF_OUT from one segment and VCM from 40 kohm within 3 %} -body {
    lassign [bench standin $standin] status output
    set figures [::didas::measure::parse $output {vref_uvrms vcm_uvrms}]
    list $replaced $status \
         [near [dict get $figures vref_uvrms] [hand_rc $segment] 0.03] \
         [near [dict get $figures vcm_uvrms] [hand_rc 40e3] 0.03]
} -result {1 0 1 1}

cleanupTests
