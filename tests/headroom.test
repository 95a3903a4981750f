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
set sizing [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
file delete -force $work
file mkdir $work

proc device {name d g s b {model nfet_g5v0d10v5}} {
    dict create name $name d $d g $g s $s b $b model $model
}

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
    exec sh -c {cd "$1" && exec signoff extract signoff/dual_refbuf.toml refbuf_stage_vref --to "$2"} \
        sh $root [file join $work extracted]
} message]

set vref_devices [dict get $sizing stages refbuf_stage_vref devices]
set transistor_roles [dict keys [dict filter [::didas::stage::topology_of $vref_devices] script {role terminals} {
    expr {[llength $terminals] == 4}
}]]

test headroom-4.1 {the extracted VREF stage gives every margin at ss_cold} -body {
    set netlist [file join $work extracted refbuf_stage_vref.spice]
    set corner [::didas::measure::corner $limits ss_cold]
    set result [::didas::headroom::measure $netlist refbuf_stage_vref 1.0 $corner $models \
                    [file join $work ss_cold] [::didas::headroom::roles $sizing refbuf_stage_vref] $vref_devices]
    list $status [llength [dict keys [dict get $result margins]]]
} -result [list 0 [llength $transistor_roles]]

test headroom-4.2 {the tail margin agrees with VDD minus V(TAIL)} -body {
    set vds [expr {$::didas::headroom::supply - [dict get $result nodes node_tail]}]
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
                           [::didas::measure::corner $limits ss_cold] $models $folder \
                           [::didas::headroom::roles $sizing refbuf_stage_vref] $vref_devices} message]
    list [expr {[llength $names] > 0}] $status $message [file exists $folder]
} -result {1 1 {headroom: the extraction of 'refbuf_stage_vref' has no device of role n2 of the sizing} 0}

# ---------------------------------------------------------------- command

test headroom-5.1 {didas-headroom refuses a report under a plain file before any work} -body {
    set plain [file join $work plain.txt]
    set channel [open $plain w]
    close $channel
    set report [file join $plain headroom.rst]
    set folder [file join $work command]
    set status [catch {exec [info nameofexecutable] [file join $root bin didas-headroom] \
                           [file join $root build didas sizing dual_refbuf.tcl] $folder $report} output]
    list $status $output [file exists $folder] [file exists $report]
} -result [list 1 "didas-headroom: REPORT '[file join $work plain.txt headroom.rst]' cannot be written,\
because '[file join $work plain.txt]' is not a writable folder" 0 0]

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

cleanupTests
