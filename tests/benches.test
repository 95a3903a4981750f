# =============================================================================
# benches.test  Bench figures against hand figures of ideal stand-ins
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set work    [file join $root build tests benches]
set standin [file join $root tests cases standin_core.sp]
set models  [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
file delete -force $work
file mkdir $work

# ---------------------------------------------------------------- running
# A bench deck with its netlist include replaced and the map applied to its
# text, run by ngspice in its own folder.  Returns the printed figures of the
# wanted names.

proc run_bench {bench tag includes names {map {}}} {
    global root work
    set folder [file join $work $bench $tag]
    file mkdir $folder
    set channel [open [file join $root benches $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set text ""
    set replaced 0
    foreach line $lines {
        if {[string match {.include xschem/*} $line]} {
            if {!$replaced} { append text $includes \n }
            set replaced 1
            continue
        }
        append text [string map $map $line] \n
    }
    if {!$replaced} {
        error "bench $bench includes no netlist"
    }
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set output [::didas::measure::ngspice $deck $folder]
    if {[file tail $bench] eq "settle"} {
        set output [exec [info nameofexecutable] [file join $root benches settle.tcl] \
                        [file join $folder settle.dat]]
    }
    return [::didas::measure::parse $output $names]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc db {value} {
    expr {20.0 * log10($value)}
}

# ---------------------------------------------------------------- stand-in values
# As in tests/cases/standin_core.sp: offset, share of VDD and output
# resistor of each stage, and its two bump sections as {f0 R3}.

set vdd 3.3
set stage(vref) {offset 0.5e-3  supply 1e-3 rout 20e3 sections {{1e4 333.333} {1e7 2000.0}} gain 1000.0}
set stage(vcm)  {offset -0.25e-3 supply 2e-3 rout 40e3 sections {{1e4 2000.0} {1e7 333.333}} gain 3162.28}

# ---------------------------------------------------------------- top cell
# The benches hold the top cell.  They run on the stand-in core inside the
# top cell's netlist, which ngspice takes before the netlist's own core
# since the first definition of a subcircuit wins.  Each output sees its MIM
# array alone and each DAC load is a kit MIM that reads its value at tt, so
# the hand figures take the array's capacitance at tt for the decoupling.

set sizing   [::didas::sizing::read [file join $root build didas sizing dual_refbuf.tcl]]
set array    [dict get $sizing decoupling vref_out]
set cdec     [::didas::size::array_capacitance $array [dict get $::didas::size::rules mim_density] \
                  [dict get $::didas::size::rules mim_edge]]
set includes [join [list ".lib $models tt" ".include $standin" \
                        ".include [file join $root build xschem dual_refbuf.spice]"] \n]

proc value {name key} {
    dict get $::stage($name) $key
}

# |H| of one bump section: 2 R2 / (R1 || (R3 + jX) + R2), R1 = R2 = 1 kohm,
# X = 1 kohm (f/f0 - f0/f)
proc bump {frequency f0 r3} {
    set x  [expr {1000.0 * ($frequency / $f0 - $f0 / $frequency)}]
    set a  [expr {1000.0 + $r3}]
    set magnitude [expr {$a * $a + $x * $x}]
    set real [expr {1000.0 * (1000.0 * $r3 + $r3 * $r3 + $x * $x) / $magnitude}]
    set imag [expr {1000.0 * 1000.0 * $x / $magnitude}]
    return [expr {2000.0 / hypot($real + 1000.0, $imag)}]
}

proc sections {name frequency} {
    set product 1.0
    foreach section [value $name sections] {
        lassign $section f0 r3
        set product [expr {$product * [bump $frequency $f0 $r3]}]
    }
    return $product
}

# Peaking over the value at 1 Hz on a fine grid from 1 Hz to 1 GHz, in dB
proc hand_peak {name} {
    set reference [db [sections $name 1.0]]
    set best 0.0
    for {set i 0} {$i <= 90000} {incr i} {
        set frequency [expr {10 ** ($i / 10000.0)}]
        set best [expr {max($best, [db [sections $name $frequency]] - $reference)}]
    }
    return $best
}

# Thermal noise of the output resistor on the decoupling, 1 Hz to 200 kHz
proc hand_noise {name} {
    set r  [value $name rout]
    set fc [expr {1.0 / (2 * acos(-1) * $r * $::cdec)}]
    set power [expr {4 * 1.380649e-23 * 300.15 * $r * $fc * (atan(200e3 / $fc) - atan(1.0 / $fc))}]
    return [expr {1e6 * sqrt($power)}]
}

# Supply share through the output resistor and decoupling, in dB
proc hand_psrr {name frequency} {
    set x [expr {2 * acos(-1) * $frequency * [value $name rout] * $::cdec}]
    return [expr {[db [value $name supply]] - 10.0 * log10(1.0 + $x * $x)}]
}

# ---------------------------------------------------------------- settling in closed form
# Each event shares the output with a load at level 0 V (VREF, VCM low) or
# 1.0 V (VCM high); the output resistor then pulls the error back with
# R (Cdec + Cload) while the switch is closed (4.7 us) and R Cdec after.
# Returns the error at 2 us and just before the next event, per event.

proc hand_events {target precharge loads rout} {
    global cdec
    set error 0.0
    set result {}
    foreach load $loads {
        set share [expr {$load / ($cdec + $load)}]
        set step  [expr {($target - $precharge) * $share + $error * (1.0 - $share)}]
        set tau1  [expr {$rout * ($cdec + $load)}]
        set tau2  [expr {$rout * $cdec}]
        set at2   [expr {$step * exp(-2e-6 / $tau1)}]
        set error [expr {$step * exp(-4.7e-6 / $tau1) * exp(-0.3e-6 / $tau2)}]
        lappend result [list $step $at2 $error]
    }
    return $result
}

proc hand_settle {} {
    global vdd
    set full [lrepeat 8 5.12e-12]
    set loads {5.12e-12 5.12e-12 5.12e-12 0.32e-12 2.56e-12 0.08e-12 1.28e-12 0.02e-12}
    set vref [expr {1.0 + [value vref offset] + [value vref supply] * $vdd}]
    set vcm  [expr {0.5 + [value vcm offset] + [value vcm supply] * $vdd}]

    set events [hand_events $vref 0.0 $full [value vref rout]]
    set residual 0.0
    foreach event [lrange $events 1 end] {
        lassign $event step at2 error
        set residual [expr {max($residual, abs($at2 - $error))}]
    }
    dict set figures vref_residual_mv [expr {1e3 * $residual}]
    dict set figures vref_droop_mv    [expr {1e3 * [lindex $events 0 0]}]
    dict set figures vref_offset_mv   [expr {1e3 * ($vref - [lindex $events end 2] - 1.0)}]

    set level 0.0
    foreach event [hand_events $vref 0.0 $loads [value vref rout]] {
        set level [expr {max($level, abs([lindex $event 1]))}]
    }
    dict set figures vref_level_mv [expr {1e3 * $level}]

    foreach side {low high} precharge {0.0 1.0} {
        set worst 0.0
        foreach event [lrange [hand_events $vcm $precharge $full [value vcm rout]] 1 end] {
            lassign $event step at2 error
            set worst [expr {max($worst, abs($at2 - $error))}]
        }
        dict set figures vcm_residual_${side}_mv [expr {1e3 * $worst}]
    }
    dict set figures vcm_residual_mv [expr {max([dict get $figures vcm_residual_low_mv], \
                                                 [dict get $figures vcm_residual_high_mv])}]
    return $figures
}

# Evaluates a script with the hand figures at another decoupling.
proc at_decoupling {capacitance script} {
    set saved $::cdec
    set ::cdec $capacitance
    set status [catch {uplevel 1 $script} result]
    set ::cdec $saved
    return -code $status $result
}

test benches-0.1 {both outputs carry the same array of 101.81 pF at tt} -body {
    list [expr {[dict get $sizing decoupling vcm] eq $array}] [format %.2f [expr {$cdec * 1e12}]]
} -result {1 101.81}

# At 200 kHz the array alone and the array with another 100 pF differ by
# about 6 dB, and 100 pF against 101.81 pF by 0.16 dB, past the 0.05 dB
# that the psrr bench is held to.
test benches-0.2 {the hand figures tell the array from the ideal 100 pF} -body {
    set on_array [hand_psrr vref 200e3]
    set ideal    [at_decoupling 100e-12 { hand_psrr vref 200e3 }]
    set both     [at_decoupling [expr {$cdec + 100e-12}] { hand_psrr vref 200e3 }]
    list [expr {abs($on_array - $ideal) > 0.05}] [expr {abs($on_array - $both) > 5.0}]
} -result {1 1}

# ---------------------------------------------------------------- dc

test benches-1.1 {dc: offset, VCM error and supply current of the stand-ins} -body {
    set figures [run_bench dc standin $includes {vref_offset_mv vcm_error_mv idd_ua}]
    set vref_mv [expr {1e3 * ([value vref offset] + [value vref supply] * $vdd)}]
    set vcm_mv  [expr {1e3 * ([value vcm offset] + [value vcm supply] * $vdd) - $vref_mv / 2.0}]
    set idd_ua  [expr {1e6 * (2 * $vdd / 330e3 + 1e-6)}]
    list [near [dict get $figures vref_offset_mv] $vref_mv 1e-4] \
         [near [dict get $figures vcm_error_mv] $vcm_mv 1e-4] \
         [near [dict get $figures idd_ua] $idd_ua 1e-3]
} -result {1 1 1}

# ---------------------------------------------------------------- ota
# The larger bump comes first in the VREF stand-in and second in the VCM
# one, so the peak is picked from either end of the sweep.

test benches-2.1 {ota: loop gain of the stand-ins in the top cell} -body {
    set figures [run_bench ota standin $includes {vref_gain_db vcm_gain_db vref_peak_db vcm_peak_db}]
    list [near [dict get $figures vref_gain_db] [db [value vref gain]] 0.01] \
         [near [dict get $figures vcm_gain_db] [db [value vcm gain]] 0.01]
} -result {1 1}

test benches-2.2 {ota: peaking of the stand-ins within 0.1 dB of the hand figure} -body {
    set figures [run_bench ota peak $includes {vref_peak_db vcm_peak_db}]
    set vref [hand_peak vref]
    set vcm  [hand_peak vcm]
    list [format %.2f $vref] [format %.2f $vcm] \
         [near [dict get $figures vref_peak_db] $vref 0.1] [near [dict get $figures vcm_peak_db] $vcm 0.1]
} -result {4.08 4.08 1 1}

# ---------------------------------------------------------------- psrr

# The bench feeds one top cell from a pfet mirror of the kit; the outputs
# of the stand-ins do not depend on the bias current.
test benches-3.1 {psrr: supply share of the stand-ins at DC and 200 kHz, on either bias source} -body {
    set figures [run_bench psrr standin $includes \
                     {vref_dc_db vcm_dc_db vref_200k_db vcm_200k_db vref_200k_ideal_db vcm_200k_ideal_db}]
    list [near [dict get $figures vref_dc_db]         [hand_psrr vref 1.0]   0.05] \
         [near [dict get $figures vcm_dc_db]          [hand_psrr vcm 1.0]    0.05] \
         [near [dict get $figures vref_200k_db]       [hand_psrr vref 200e3] 0.05] \
         [near [dict get $figures vcm_200k_db]        [hand_psrr vcm 200e3]  0.05] \
         [near [dict get $figures vref_200k_ideal_db] [hand_psrr vref 200e3] 0.05] \
         [near [dict get $figures vcm_200k_ideal_db]  [hand_psrr vcm 200e3]  0.05]
} -result {1 1 1 1 1 1}

# ---------------------------------------------------------------- noise

test benches-4.1 {noise: output resistor noise of the stand-ins on the MIM arrays within 3 %} -body {
    set figures [run_bench noise standin $includes {vref_uvrms vcm_uvrms}]
    set vref [hand_noise vref]
    set vcm  [hand_noise vcm]
    list [near [dict get $figures vref_uvrms] $vref [expr {0.03 * $vref}]] \
         [near [dict get $figures vcm_uvrms] $vcm [expr {0.03 * $vcm}]]
} -result {1 1}

# ---------------------------------------------------------------- settle

test benches-5.1 {settle: every figure of the stand-ins on the MIM arrays within 1 % of the hand figure} -body {
    set names {vref_residual_mv vref_level_mv vref_offset_mv vref_droop_mv
               vcm_residual_low_mv vcm_residual_high_mv vcm_residual_mv}
    set figures [run_bench settle standin $includes $names]
    set hand [hand_settle]
    set misses {}
    foreach name $names {
        set expected [dict get $hand $name]
        set measured [dict get $figures $name]
        if {![near $measured $expected [expr {0.01 * abs($expected) + 1e-4}]]} {
            lappend misses "$name [format %.4f $measured] against [format %.4f $expected]"
        }
    }
    set misses
} -result {}

# ---------------------------------------------------------------- droop after extraction
# 5.12 pF at 0 V shares the charge of the output's whole capacitance at
# 1.0 V: the MIM array, the wiring and the pin of the core.  That
# capacitance is Im(Y)/omega at VREF_OUT of the extracted top cell at
# 100 MHz, with the loops running.

set extracted [file join $work extracted]
set status [catch {
    exec sh -c {cd "$1" && exec signoff extract signoff/dual_refbuf.toml dual_refbuf --to "$2"} \
        sh $root $extracted
} message]

test benches-6.1 {signoff extract writes the extracted top cell} -body {
    list $status [file exists [file join $extracted dual_refbuf.spice]]
} -result {0 1}

proc output_capacitance {} {
    global root work models extracted
    set folder [file join $work pin]
    file mkdir $folder
    set channel [open [file join $root tests cases pin_capacitance.sp] r]
    set text [read $channel]
    close $channel
    set text [string map [list @HEADER@ ".lib $models tt" @VDD@ 3.3 @IBIAS@ 1u \
                              @NETLIST@ [file join $extracted dual_refbuf.spice]] $text]
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    dict get [::didas::measure::parse [::didas::measure::ngspice $deck $folder] cpin_pf] cpin_pf
}

# The output reads the array's 101.81 pF at tt by the model, and on top
# the extracted wiring of about 5.6 pF and the core's devices on the pin,
# about 3.3 pF.  The extracted netlist is flat, so the bench's probes
# inside the core take the flat names, as sign-off gives them.
test benches-6.2 {settle: the extracted droop at tt agrees with charge sharing within 2 %} -body {
    set output_pf [output_capacitance]
    set includes [join [list ".lib $models tt" \
                            ".include [file join $extracted dual_refbuf.spice]"] \n]
    set droop [dict get [run_bench settle extracted $includes vref_droop_mv {.xcore. .xcore_}] vref_droop_mv]
    set hand [expr {1000.0 * 5.12 / (5.12 + $output_pf)}]
    set extra_pf [expr {$output_pf - 1e12 * $cdec}]
    puts "output [format %.3f $output_pf] pF, [format %.3f $extra_pf] pF past the array,\
          droop [format %.3f $droop] mV, charge sharing [format %.3f $hand] mV"
    list [expr {$extra_pf > 1.0 && $extra_pf < 20.0}] [near $droop $hand [expr {0.02 * $hand}]]
} -result {1 1}

# ---------------------------------------------------------------- IBIAS range
# ::didas::bench::deck sets a bench's own .param lines.  The stand-in core
# draws IBIAS through to VSS, so the supply current of the dc bench moves by
# exactly the change of IBIAS, and the psrr bench's mirror scales with its
# reference.

set standin_netlists [file join $work standin_netlists]
file mkdir $standin_netlists
foreach cell $::didas::bench::cells {
    set channel [open [file join $standin_netlists $cell.spice] w]
    if {$cell eq "dual_refbuf"} {
        puts $channel ".include $standin\n.include [file join $root build xschem dual_refbuf.spice]"
    } else {
        puts $channel "* $cell: the stand-in core holds every cell"
    }
    close $channel
}

proc run_at {bench tag values names} {
    global root work models standin_netlists
    set folder [file join $work ibias $bench $tag]
    file mkdir $folder
    set header [dict create text ".lib $models tt" vdd 3.3]
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts $channel [::didas::bench::deck [file join $root benches $bench.sp] $standin_netlists $header $values]
    close $channel
    ::didas::measure::parse [::didas::measure::ngspice $deck $folder] $names
}

test benches-8.1 {a value replaces the bench's own .param line and no other} -body {
    set header [dict create text "* header" vdd 3.3]
    set text [::didas::bench::deck [file join $root benches dc.sp] $standin_netlists $header {ibias 1.1u}]
    list [regexp -all -line {^\.param ibias=1\.1u$} $text] [regexp -all -line {^\.param ibias=1u$} $text] \
         [regexp -all -line {^\.param vdd=3\.3$} $text]
} -result {1 0 1}

test benches-8.2 {a value for a .param that the bench lacks is refused} -body {
    set header [dict create text "* header" vdd 3.3]
    ::didas::bench::deck [file join $root benches dc.sp] $standin_netlists $header {cdec 10p}
} -returnCodes error -match glob -result {bench: '*dc.sp' has no .param cdec to set to '10p'}

test benches-8.3 {dc: the supply current follows IBIAS at both ends of its range} -body {
    set low  [dict get [run_at dc low  {ibias 0.9u} idd_ua] idd_ua]
    set high [dict get [run_at dc high {ibias 1.1u} idd_ua] idd_ua]
    set hand_low  [expr {1e6 * (2 * $vdd / 330e3 + 0.9e-6)}]
    set hand_high [expr {1e6 * (2 * $vdd / 330e3 + 1.1e-6)}]
    list [near $low $hand_low 1e-3] [near $high $hand_high 1e-3] [near [expr {$high - $low}] 0.2 1e-3]
} -result {1 1 1}

test benches-8.4 {psrr: the mirror delivers its reference into IBIAS and follows it} -body {
    set low  [dict get [run_at psrr low  {ibias 0.9u} bias_ua] bias_ua]
    set high [dict get [run_at psrr high {ibias 1.1u} bias_ua] bias_ua]
    list [expr {$low > 0.9 && $low < 1.2 * 0.9}] [near [expr {$high / $low}] [expr {1.1 / 0.9}] 0.02]
} -result {1 1}

test benches-8.5 {every bench takes IBIAS from .param ibias and types no current} -body {
    set misses {}
    foreach bench {dc ota settle psrr noise} {
        set channel [open [file join $root benches $bench.sp] r]
        set text [read $channel]
        close $channel
        if {[regexp -all -line {^\.param ibias=1u$} $text] != 1} { lappend misses "$bench: no .param ibias=1u" }
        if {[regexp -line {^I\S*\s+\S+\s+\S+\s+[0-9.]+u\s*$} $text line]} { lappend misses "$bench: $line" }
    }
    set misses
} -result {}

cleanupTests
