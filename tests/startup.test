# =============================================================================
# startup.test  Power-up bench on stand-in top cells
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set bench [file join $root benches startup.sp]
set cases [file join $root tests cases]
set work  [file join $root build tests startup]
file delete -force $work
file mkdir $work

# max of the vref_startup and vcm_startup rows, in mV
set row_max 0.49

# figures of the bench
set levels   {vref_level_v vcm_level_v}
set startups {vref_startup_mv vcm_startup_mv}
set times    {vref_startup_us vcm_startup_us}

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
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- running
# The bench's own deck on a stand-in top cell of tests/cases, its .param
# line set from values and its text passed through edit.  The stand-ins
# hold no kit devices, so the header carries only the temperature and the
# supply.  A probe writes both outputs of the transient to startup.dat.
# Returns ngspice's output.

proc run_standin {tag case {values {}} {edit {}} {probe 0}} {
    global bench cases work
    set folder [file join $work $tag]
    set netlists [file join $folder netlists]
    file mkdir $netlists
    set text [slurp [file join $cases $case dual_refbuf.spice]]
    dict for {name value} $values {
        if {![regsub "(\\.param\[^\\n\]*\\m$name=)\\S+" $text "\\1$value" text]} {
            error "startup.test: stand-in '$case' has no parameter '$name'"
        }
    }
    set text [string map $edit $text]
    spit [file join $netlists dual_refbuf.spice] $text

    set deck [::didas::bench::deck $bench $netlists [dict create text ".temp 27" vdd 3.3]]
    if {$probe} {
        set probed [regsub {\n(\s*tran [^\n]*)\n} $deck \
                        "\n\\1\n  set wr_singlescale\n  option numdgt=12\n  wrdata startup.dat v(vref_out) v(vcm)\n" deck]
        if {!$probed} {
            error "startup.test: the bench has no tran line to probe"
        }
    }
    spit [file join $folder deck.sp] $deck
    return [::didas::measure::ngspice [file join $folder deck.sp] $folder]
}

# Names of every 'name = value' line that ngspice printed
proc printed {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*\S} $line -> name]} {
            lappend names $name
        }
    }
    return $names
}

# Largest |v(t) - v(end)| of each output over the last duration of the
# probed transient, in mV
proc final_spread {tag duration} {
    global work
    set rows {}
    foreach line [split [slurp [file join $work $tag startup.dat]] \n] {
        if {[string trim $line] eq ""} { continue }
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]]} {
            error "startup.test: cannot read '$line' of the probe"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "startup.test: the probe holds no transient"
    }
    lassign [lindex $rows end] end vref_end vcm_end
    set vref_spread 0.0
    set vcm_spread  0.0
    foreach row $rows {
        lassign $row time vref vcm
        if {$time < $end - $duration} { continue }
        set vref_spread [expr {max($vref_spread, abs($vref - $vref_end))}]
        set vcm_spread  [expr {max($vcm_spread,  abs($vcm - $vcm_end))}]
    }
    return [list [expr {$vref_spread * 1e3}] [expr {$vcm_spread * 1e3}]]
}

# ---------------------------------------------------------------- latched stand-in
# tests/cases/startup_latched: from the .nodeset values the latch at MID
# takes its upper point, 0.4999773 V, and from zero it keeps its lower one,
# 22.7 uV.  By hand VREF_OUT ends 1.5 V - 2 x 0.4999773 V = 499.955 mV from
# its level and VCM 0.96 x (0.4999773 V - 22.7 uV) = 479.956 mV.  Without
# the bench's .ic line the transient would start MID at its .nodeset value
# and end at the intended state.

test startup-1.1 {a power-up that ends latched fails both rows by the bench's figures} -body {
    set output [run_standin latched startup_latched {} {} 1]
    set figures [::didas::measure::parse $output [concat $levels $startups]]
    list [near [dict get $figures vref_level_v] 1.0000227 1e-5] \
         [near [dict get $figures vcm_level_v] 0.4999782 1e-5] \
         [near [dict get $figures vref_startup_mv] 499.955 1e-4] \
         [near [dict get $figures vcm_startup_mv] 479.956 1e-4] \
         [expr {[dict get $figures vref_startup_mv] > $row_max}] \
         [expr {[dict get $figures vcm_startup_mv] > $row_max}] \
         [lsearch -all -inline [printed $output] *_us]
} -result {1 1 1 1 1 1 {}}

test startup-1.2 {a level taken from the same transient reads about zero on the latched state} -body {
    lassign [final_spread latched 1e-3] vref_spread vcm_spread
    list [expr {$vref_spread < 1e-3}] [expr {$vcm_spread < 1e-3}]
} -result {1 1}

test startup-1.3 {the latched stand-in without the probed node MID prints no figure} -body {
    set output [run_standin latched_no_mid startup_latched {} {MID HOLD}]
    list [printed $output] [regexp {the operating point is not at the intended state, VREF_OUT 1\.49} $output]
} -result {{} 1}

# ---------------------------------------------------------------- settling stand-in
# tests/cases/startup_settling: VREF_OUT follows the 20 us ramp through
# 20 kohm on 1 nF, tau = 20 us, so it stands L tau / T (1 - exp(-T / tau))
# = 0.632 V below its level at the end of the ramp and enters 0.49 mV at
# T + tau ln(0.632 V / 0.49 mV) = 163.25 us.  VCM follows the ramp and
# enters at 19.98 us, leaves for 1 mV at 300.49 us and enters again at
# 400.51 us, the last entry.

proc hand_entry {level tau ramp band} {
    set error [expr {$level * $tau / $ramp * (1 - exp(-$ramp / $tau))}]
    expr {($ramp + $tau * log($error / $band)) * 1e6}
}

test startup-2.1 {a settling stand-in: levels, figures and start-up times by hand} -body {
    set output [run_standin settling startup_settling]
    set figures [::didas::measure::parse $output [concat $levels $startups $times]]
    list [near [dict get $figures vref_level_v] 1.0 1e-6] \
         [near [dict get $figures vcm_level_v] 0.5 1e-6] \
         [expr {abs([dict get $figures vref_startup_mv]) < 1e-6}] \
         [expr {abs([dict get $figures vcm_startup_mv]) < 1e-6}] \
         [near [dict get $figures vref_startup_us] [hand_entry 1.0 20e-6 20e-6 0.49e-3] 0.005] \
         [near [dict get $figures vcm_startup_us] 400.51 1e-4]
} -result {1 1 1 1 1 1}

test startup-2.2 {VREF_OUT ending 0.50 mV from its level prints 0.50 mV and no start-up time, 0.48 mV both} -body {
    set result {}
    foreach step {0.5m 0.48m} expected {0.50 0.48} {
        set output [run_standin vref_step_$step startup_settling [list vref_step $step]]
        set figures [::didas::measure::parse $output $startups]
        lappend result [near [dict get $figures vref_startup_mv] $expected 1e-4] \
            [lsearch -all -inline [printed $output] *_us]
    }
    set result
} -result {1 vcm_startup_us 1 {vref_startup_us vcm_startup_us}}

test startup-2.3 {VCM ending 0.50 mV from its level prints 0.50 mV and no start-up time, 0.48 mV both} -body {
    set result {}
    foreach step {0.5m 0.48m} expected {0.50 0.48} {
        set output [run_standin vcm_step_$step startup_settling [list vcm_step $step]]
        set figures [::didas::measure::parse $output $startups]
        lappend result [near [dict get $figures vcm_startup_mv] $expected 1e-4] \
            [lsearch -all -inline [printed $output] *_us]
    }
    set result
} -result {1 vref_startup_us 1 {vref_startup_us vcm_startup_us}}

# ---------------------------------------------------------------- intended state
# An operating point with an output more than 50 mV from 1.0 V or 0.5 V
# gives no figure, on either side; 49 mV gives all of them.

test startup-3.1 {an operating point 51 mV from the intended state prints no figure, 49 mV prints all} -body {
    set result {}
    foreach name {vref_shift vcm_shift} {
        foreach shift {0.051 -0.051 0.049 -0.049} {
            set output [run_standin ${name}_$shift startup_settling [list $name $shift]]
            lappend result [llength [printed $output]]
        }
    }
    set result
} -result {0 0 6 6 0 0 6 6}

test startup-3.2 {the levels of an operating point 49 mV from the intended state} -body {
    set vref [::didas::measure::parse [run_standin vref_level startup_settling {vref_shift -0.049}] $levels]
    set vcm  [::didas::measure::parse [run_standin vcm_level startup_settling {vcm_shift 0.049}] $levels]
    list [near [dict get $vref vref_level_v] 0.951 1e-6] [near [dict get $vcm vcm_level_v] 0.549 1e-6]
} -result {1 1}

# ---------------------------------------------------------------- broken input

test startup-4.1 {a garbled stand-in fails the run} -body {
    run_standin garbled startup_settling {} {{V = V(VDD, VSS) * {(1 + vref_shift) / vdd}} {V = V(VDD, VSS) * }}
} -returnCodes error -match glob -result {measure: ngspice*}

test startup-4.2 {a missing stand-in fails the run} -body {
    file mkdir [file join $work missing]
    ::didas::bench::deck $bench [file join $work missing] [dict create text ".temp 27" vdd 3.3]
} -returnCodes error -match glob -result {bench: no netlist of 'dual_refbuf' in *missing'}

cleanupTests
