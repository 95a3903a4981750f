# =============================================================================
# headroom.test  Tests of the headroom report
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work   [file join $root build tests headroom]
set limits [file join $root signoff dual_refbuf.limits.toml]
set crossings [file join $root signoff crossings.toml]
set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
file delete -force $work
file mkdir $work

proc device {name d g s b {model nfet_g5v0d10v5}} {
    dict create name $name d $d g $g s $s b $b model $model
}

proc write_case {name text} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The crossings file without the [[corner]] table of one name
proc without_corner {name} {
    set blocks [split [string map {{[[corner]]} \x01} [read_text $::crossings]] \x01]
    set kept [list [lindex $blocks 0]]
    foreach block [lrange $blocks 1 end] {
        if {![regexp "name\\s*=\\s*\"$name\"" $block]} { lappend kept $block }
    }
    if {[llength $kept] != [llength $blocks] - 1} {
        error "the crossings file has no single corner '$name'"
    }
    return [join $kept {[[corner]]}]
}

set crossing_names [::didas::headroom::corner_names $crossings]

# ---------------------------------------------------------------- netlist

test headroom-1.1 {continuation lines are joined and capacitors skipped} -body {
    set text ".subckt cell VDD VSS\nX1 a g\n+ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\nX2 g VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2\n.ends cell\n"
    lmap device [::didas::headroom::transistors $text cell] {
        list [dict get $device name] [dict get $device s] [dict get $device model]
    }
} -result {{X1 VSS nfet_g5v0d10v5}}

test headroom-1.2 {a missing subcircuit fails} -body {
    ::didas::headroom::transistors ".subckt other a\n.ends other\n" cell
} -returnCodes error -result {headroom: no subcircuit 'cell' in the netlist}

test headroom-1.3 {a subcircuit without transistors fails} -body {
    ::didas::headroom::transistors ".subckt cell a\n.ends cell\n" cell
} -returnCodes error -result {headroom: subcircuit 'cell' holds no transistor}

test headroom-1.4 {a device without a kit model fails} -body {
    ::didas::headroom::transistors ".subckt cell a\nX1 a b c d nokit_nfet\n.ends cell\n" cell
} -returnCodes error -result {headroom: device 'X1' has no kit model}

test headroom-1.5 {a continuation line before any card fails} -body {
    ::didas::headroom::transistors "+ a b\n" cell
} -returnCodes error -result {headroom: continuation line before any card}

test headroom-1.6 {a device of a model that the report does not know fails} -body {
    ::didas::headroom::transistors ".subckt cell a\nX1 a g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\nX2 a g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends cell\n" cell
} -returnCodes error -result {headroom: device 'X2' of 'cell' has the model 'nfet_01v8', which the headroom report does not know}

# ---------------------------------------------------------------- roles

test headroom-2.1 {a device is matched with drain and source in either order} -body {
    list [::didas::headroom::role_of [device X1 d2 g out vss]] \
         [::didas::headroom::role_of [device X2 out g d2 vss]]
} -result {n2 n2}

test headroom-2.2 {a device with every terminal on one net is a dummy} -body {
    ::didas::headroom::role_of [device X3 VDD VDD VDD VDD pfet_g5v0d10v5]
} -result dummy

test headroom-2.3 {a device on nets of no role fails} -body {
    ::didas::headroom::role_of [device X4 d2 vbp out vss]
} -returnCodes error -result {headroom: device 'X4' (D2 VBP OUT VSS) matches 0 roles}

test headroom-2.4 {the roles of the sizing are its transistors, without the capacitor} -body {
    set roles [::didas::headroom::roles $sizing refbuf_stage_vref]
    list [llength $roles] [expr {"comp" in $roles}] [expr {"n2" in $roles}]
} -result [list [expr {[llength [::didas::stage::roles]] - 1}] 0 1]

test headroom-2.5 {a role of the sizing without a device fails and names the role and the cell} -body {
    ::didas::headroom::covered [list [device X1 d2 g out vss] [device X2 VDD VDD VDD VDD pfet_g5v0d10v5]] \
        {n2 n4} refbuf_stage_vref
} -returnCodes error -result {headroom: the extraction of 'refbuf_stage_vref' has no device of role n4 of the sizing}

test headroom-2.6 {every missing role is named} -body {
    ::didas::headroom::covered [list [device X1 d2 g out vss]] {n1 n2 n4} refbuf_stage_vref
} -returnCodes error -result {headroom: the extraction of 'refbuf_stage_vref' has no device of role n1, n4 of the sizing}

test headroom-2.7 {devices of every role pass} -body {
    ::didas::headroom::covered [list [device X1 d2 g out vss] [device X2 out ibias vss vss]] {n2 n4} refbuf_stage_vref
} -result {}

# ---------------------------------------------------------------- least and floor

test headroom-3.1 {the least margin of a role is taken in both orders} -body {
    set first  [list [device X1 d2 g out vss] [device X2 out g d2 vss]]
    set second [lreverse $first]
    set figures {margin_x1 0.30 margin_x2 0.20}
    list [::didas::headroom::least $first $figures] [::didas::headroom::least $second $figures]
} -result {{n2 {0.20 X2}} {n2 {0.20 X2}}}

test headroom-3.2 {a margin just under the floor is reported and one just over is not} -body {
    ::didas::headroom::below {tail {0.0499 X1} n2 {0.0501 X2}}
} -result tail

test headroom-3.3 {a missing margin figure fails} -body {
    ::didas::headroom::least [list [device X1 d2 g out vss]] {margin_x9 0.3}
} -returnCodes error -match glob -result {*margin_x1*}

# ---------------------------------------------------------------- extracted stage
# The tail's |VDS| is VDD minus V(TAIL), so its margin must lie below that
# and above it less the largest VDSAT expected of the tail (0.3 V).

set status [catch {
    exec sh -c {cd "$1" && exec signoff extract signoff/stages.toml refbuf_stage_vref --to "$2"} \
        sh $root [file join $work extracted]
} message]

set vref_devices [dict get $sizing stages refbuf_stage_vref devices]
set transistor_roles [dict keys [dict filter [::didas::stage::topology_of $vref_devices] script {role terminals} {
    expr {[llength $terminals] == 4}
}]]

test headroom-4.1 {the extracted VREF stage gives every margin at ss_cold} -body {
    set netlist [file join $work extracted refbuf_stage_vref.spice]
    set point [dict create name ss_cold group corner file $limits]
    set result [::didas::headroom::measure $netlist refbuf_stage_vref 1.0 $point \
                    [file join $work ss_cold] [::didas::headroom::roles $sizing refbuf_stage_vref] $vref_devices]
    list $status [llength [dict keys [dict get $result margins]]] [dict get $result vdd] [dict get $result temp]
} -result [list 0 [llength $transistor_roles] 3.0 -40]

test headroom-4.2 {the tail margin agrees with VDD minus V(TAIL)} -body {
    set vds [expr {[dict get $result vdd] - [dict get $result nodes node_tail]}]
    set margin [lindex [dict get $result margins tail] 0]
    expr {$margin < $vds && $margin > $vds - 0.3}
} -result 1

test headroom-4.3 {V1 follows the 1.0 V input within 10 mV} -body {
    ::didas::measure::within [dict get $result nodes node_v1] 1.0 0.01
} -result 1

test headroom-4.4 {the extracted VREF stage without its N2 fingers fails before ngspice runs} -body {
    set channel [open [file join $work extracted refbuf_stage_vref.spice] r]
    set text [read $channel]
    close $channel
    set names {}
    foreach device [::didas::headroom::transistors $text refbuf_stage_vref] {
        if {[::didas::headroom::role_of $device $vref_devices] eq "n2"} { lappend names [dict get $device name] }
    }
    set kept [lmap line [split $text \n] {
        if {[lindex $line 0] in $names} continue
        set line
    }]
    set netlist [file join $work no_n2.spice]
    set channel [open $netlist w]
    puts $channel [join $kept \n]
    close $channel
    set folder [file join $work no_n2]
    set status [catch {::didas::headroom::measure $netlist refbuf_stage_vref 1.0 \
                           [dict create name ss_cold group corner file $limits] $folder \
                           [::didas::headroom::roles $sizing refbuf_stage_vref] $vref_devices} message]
    list [expr {[llength $names] > 0}] $status $message [file exists $folder]
} -result {1 1 {headroom: the extraction of 'refbuf_stage_vref' has no device of role n2 of the sizing} 0}

test headroom-4.5 {a crossing runs at its own supply and resistor and capacitor corner} -body {
    set netlist [file join $work extracted refbuf_stage_vref.spice]
    set point [dict create name ss_rclow_cold_3v6 group crossing file $crossings]
    set folder [file join $work ss_rclow_cold_3v6]
    set crossing [::didas::headroom::measure $netlist refbuf_stage_vref 1.0 $point $folder \
                      [::didas::headroom::roles $sizing refbuf_stage_vref] $vref_devices]
    set deck [read_text [file join $folder headroom.sp]]
    set vds [expr {3.6 - [dict get $crossing nodes node_tail]}]
    set margin [lindex [dict get $crossing margins tail] 0]
    list [dict get $crossing vdd] [expr {$margin < $vds && $margin > $vds - 0.3}] \
         [regexp -line {^VDD VDD 0 3\.6$} $deck] [regexp {rescap/res_low__cap_low\.spice} $deck]
} -result {3.6 1 1 1}

# ---------------------------------------------------------------- command

test headroom-5.1 {didas-headroom refuses a report under a plain file before any work} -body {
    set plain [file join $work plain.txt]
    set channel [open $plain w]
    close $channel
    set report [file join $plain headroom.rst]
    set folder [file join $work command]
    set status [catch {exec [info nameofexecutable] [file join $root bin didas-headroom] \
                           [file join $root build didas sizing dual_refbuf.tcl] $folder $report \
                           $crossings [join $crossing_names ,]} output]
    list $status $output [file exists $folder] [file exists $report]
} -result [list 1 "didas-headroom: REPORT '[file join $work plain.txt headroom.rst]' cannot be written,\
because '[file join $work plain.txt]' is not a writable folder" 0 0]

test headroom-5.2 {didas-headroom with a crossing missing from its file fails before any work} -body {
    set short [write_case short_crossings.toml [without_corner ss_cold_3v6]]
    set folder [file join $work command_short]
    set report [file join $work command_short.rst]
    set status [catch {exec [info nameofexecutable] [file join $root bin didas-headroom] \
                           [file join $root build didas sizing dual_refbuf.tcl] $folder $report \
                           $short [join $crossing_names ,]} output]
    list $status $output [file exists $folder] [file exists $report]
} -result [list 1 "didas-headroom: headroom: the crossings file '[file join $work short_crossings.toml]' has no corner ss_cold_3v6" 0 0]

test headroom-5.3 {didas-headroom without the crossings fails with its usage} -body {
    set status [catch {exec [info nameofexecutable] [file join $root bin didas-headroom] \
                           [file join $root build didas sizing dual_refbuf.tcl] [file join $work command_usage] \
                           [file join $work command_usage.rst]} output]
    list $status $output [file exists [file join $work command_usage]]
} -result {1 {usage: didas-headroom SIZING WORK_DIRECTORY REPORT CROSSINGS NAMES} 0}

test headroom-5.4 {didas-headroom with a crossing without its supply fails before any work} -body {
    set garbled [write_case garbled_crossings.toml [regsub {(name\s*=\s*"ff_hot_3v0"[^\[]*?)vdd\s*=\s*3\.0\n} \
                                                       [read_text $crossings] {\1}]]
    set folder [file join $work command_garbled]
    set report [file join $work command_garbled.rst]
    set status [catch {exec [info nameofexecutable] [file join $root bin didas-headroom] \
                           [file join $root build didas sizing dual_refbuf.tcl] $folder $report \
                           $garbled [join $crossing_names ,]} output]
    list $status $output [file exists $folder] [file exists $report]
} -result {1 {didas-headroom: measure: corner 'ff_hot_3v0' has no vdd} 0 0}

# ---------------------------------------------------------------- gate line filter
# Both stages have a filter, so their N3 and N4 have their gates on NB.

set vcm_devices [dict get $sizing stages refbuf_stage_vcm devices]

test headroom-6.1 {a resistor segment is skipped like a capacitor} -body {
    set text ".subckt cell VDD VSS\nX1 a g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\nX2 IBIAS NB_1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=19.4\n.ends cell\n"
    lmap device [::didas::headroom::transistors $text cell] { dict get $device name }
} -result X1

test headroom-6.2 {the sinks of the filtered stage match with their gates on NB} -body {
    list [::didas::headroom::role_of [device X1 v1 nb vss vss] $vcm_devices] \
         [::didas::headroom::role_of [device X2 vss nb out vss] $vcm_devices]
} -result {n3 n4}

test headroom-6.3 {a sink with its gate on IBIAS matches no role of the filtered stage} -body {
    ::didas::headroom::role_of [device X3 v1 ibias vss vss] $vcm_devices
} -returnCodes error -result {headroom: device 'X3' (V1 IBIAS VSS VSS) matches 0 roles}

test headroom-6.4 {a sink with its gate on NB matches no role of a stage without a filter} -body {
    ::didas::headroom::role_of [device X4 v1 nb vss vss] [dict remove $vref_devices filter]
} -returnCodes error -result {headroom: device 'X4' (V1 NB VSS VSS) matches 0 roles}

# ---------------------------------------------------------------- points

test headroom-7.1 {the points are the corners of the limits file, then the crossings named} -body {
    set points [::didas::headroom::points $limits $crossings $crossing_names]
    list [llength $points] [dict get [lindex $points 0] name] [dict get [lindex $points 8] name] \
         [dict get [lindex $points 9] name] [dict get [lindex $points end] name] \
         [lsort -unique [lmap point [lrange $points 0 8] { dict get $point group }]] \
         [lsort -unique [lmap point [lrange $points 9 end] { dict get $point file }]]
} -result [list 19 tt fs_hot ff_rchigh_cold_3v6 ss_cold_3v6 corner [list $crossings]]

test headroom-7.2 {a named crossing missing from the crossings file fails and is named} -body {
    set short [write_case short_crossings.toml [without_corner ff_rchigh_hot_3v0]]
    ::didas::headroom::points $limits $short $crossing_names
} -returnCodes error -result "headroom: the crossings file '[file join $work short_crossings.toml]' has no corner ff_rchigh_hot_3v0"

test headroom-7.3 {a crossing of the file that is not named fails} -body {
    ::didas::headroom::points $limits $crossings [lrange $crossing_names 1 end]
} -returnCodes error -result "headroom: the crossings file '$crossings' holds the corner ff_rchigh_cold_3v6, which is not named"

test headroom-7.4 {a crossing with the name of a corner fails} -body {
    set clash [write_case clash.toml "\[\[corner\]\]\nname = \"ss_cold\"\nprocess = \"ss\"\nvdd = 3.0\ntemp = -40\n"]
    ::didas::headroom::points $limits $clash ss_cold
} -returnCodes error -result {headroom: point 'ss_cold' is named twice}

test headroom-7.5 {a corner without a name fails} -body {
    ::didas::headroom::corner_names [write_case unnamed.toml "\[\[corner\]\]\nprocess = \"ss\"\nvdd = 3.0\n"]
} -returnCodes error -result "headroom: a corner of '[file join $work unnamed.toml]' has no name"

test headroom-7.6 {a corner given twice fails} -body {
    set corner "\[\[corner\]\]\nname = \"twice\"\nprocess = \"ss\"\n"
    ::didas::headroom::corner_names [write_case twice.toml $corner$corner]
} -returnCodes error -result "headroom: corner 'twice' is given twice in '[file join $work twice.toml]'"

test headroom-7.7 {a file without corners and a missing file fail} -body {
    set empty [write_case empty.toml "include = \"signoff/dual_refbuf.toml\"\n"]
    list [catch {::didas::headroom::corner_names $empty} first] $first \
         [catch {::didas::headroom::corner_names [file join $work none.toml]} second] $second
} -result [list 1 "headroom: '[file join $work empty.toml]' holds no corner" \
                1 "headroom: cannot read corner file '[file join $work none.toml]'"]

test headroom-7.8 {the name of the next table does not name a corner} -body {
    ::didas::headroom::corner_names [write_case next.toml "\[\[corner\]\]\nprocess = \"ss\"\n\[\[spec\]\]\nname = \"vref_offset\"\n"]
} -returnCodes error -result "headroom: a corner of '[file join $work next.toml]' has no name"

# ---------------------------------------------------------------- worst point and failures

test headroom-8.1 {the least margin of a role over the points is taken in both orders} -body {
    set first  {ss_cold {tail {0.30 X1} n2 {0.12 X2}} fs_cold {tail {0.20 X3} n2 {0.25 X4}}}
    set second {fs_cold {tail {0.20 X3} n2 {0.25 X4}} ss_cold {tail {0.30 X1} n2 {0.12 X2}}}
    list [::didas::headroom::worst $first {tail n2}] [::didas::headroom::worst $second {tail n2}]
} -result {{tail {0.20 fs_cold} n2 {0.12 ss_cold}} {tail {0.20 fs_cold} n2 {0.12 ss_cold}}}

test headroom-8.2 {a role without a margin at a point fails} -body {
    ::didas::headroom::worst {ss_cold {tail {0.30 X1}} fs_cold {n2 {0.25 X4}}} tail
} -returnCodes error -result {headroom: no margin of role tail at fs_cold}

test headroom-8.3 {a margin just under the floor at a crossing names stage, role and point} -body {
    ::didas::headroom::failures {
        refbuf_stage_vref {
            ss_cold            {margins {mirror_out {0.0501 X1} bias_cas {0.2 X2}}}
            ff_rchigh_cold_3v0 {margins {mirror_out {0.0499 X1} bias_cas {0.2 X2}}}
        }
        refbuf_stage_vcm {
            ss_cold            {margins {mirror_out {0.3 X1} bias_cas {0.0499 X2}}}
        }
    }
} -result {{refbuf_stage_vref mirror_out ff_rchigh_cold_3v0 0.0499} {refbuf_stage_vcm bias_cas ss_cold 0.0499}}

test headroom-8.4 {margins all just over the floor give no failure} -body {
    ::didas::headroom::failures {refbuf_stage_vref {ss_cold {margins {mirror_out {0.0501 X1}}}}}
} -result {}

test headroom-8.5 {no point to take a least margin from fails} -body {
    ::didas::headroom::worst {} tail
} -returnCodes error -result {headroom: no point to take the least margin of role tail from}

cleanupTests
