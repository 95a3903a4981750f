# =============================================================================
# review.test  Tests of the review case decks and their runner
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root   [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root benches review run.tcl]

# ---------------------------------------------------------------- helpers
# Runs the runner with its arguments and environment settings NAME=VALUE.  Returns the
# exit status and the printed figures as a dict case label name value.

proc review {arguments {environment {}}} {
    global runner
    set status 0
    if {[catch {exec env {*}$environment [info nameofexecutable] $runner {*}$arguments 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $output}]
    }
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) (\S+) (\S+) = (\S+)$} $line -> case label name value]} {
            dict set values $case $label $name $value
        }
    }
    return [list $status $values $output]
}

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

lassign [review {}] status values output

# ---------------------------------------------------------------- runs

test review-1.1 {every run of the three cases ends with its figures} -body {
    list $status [lsort [dict keys $values]]
} -result {0 {vcm_sink_load vref_loaded_offset vref_sar_load}}

# Charge sharing of 5.12 pF at 0.5 V from the level onto 100 pF gives
# 0.5 V x 5.12 / 105.12 = 24.4 mV, before N2 or N4 has moved any charge.
test review-1.2 {the VCM peak after either load agrees with charge sharing within 5 %} -body {
    list [near [dict get $values vcm_sink_load tt peak_low_mv] 24.35 0.05] \
         [near [dict get $values vcm_sink_load tt peak_high_mv] 24.35 0.05]
} -result {1 1}

test review-1.3 {the shift of the mean level agrees with n UT ln(1 + Iavg/I4) within 10 %} -body {
    near [dict get $values vref_loaded_offset ss_hot mean_shift_mv] \
         [dict get $values vref_loaded_offset ss_hot hand_shift_mv] 0.10
} -result 1

test review-1.4 {halving the largest step moves the VCM residual by under 10 %} -body {
    expr {abs([dict get $values vcm_sink_load ss_hot step_change_percent]) < 10.0}
} -result 1

test review-1.5 {the unloaded offset agrees with the finals when the load is idle} -body {
    set unloaded [dict get $values vref_loaded_offset ss_hot unloaded_mv]
    set loaded   [dict get $values vref_loaded_offset ss_hot loaded_mv]
    expr {abs($loaded - $unloaded) < 0.05}
} -result 1

# ---------------------------------------------------------------- bad input

test review-2.1 {a corner that the limits file lacks fails} -body {
    lassign [review {-one vcm_sink_load nokit_cold 20n}] bad_status
    set bad_status
} -result 1

test review-2.2 {a kit folder without the models fails every run} -body {
    lassign [review {} [list PDK_ROOT=[file join $root build nokit]]] bad_status bad_values
    list $bad_status [dict size $bad_values]
} -result {1 0}

test review-2.3 {an unknown case fails} -body {
    lassign [review {-one nokit_case tt 20n}] bad_status
    set bad_status
} -result 1

# ---------------------------------------------------------------- worse of two loads
# A copy of the decks with the two precharges swapped makes the load on the
# first stage the one at 1.0 V, so the worse residual must follow it.

proc swapped_copy {} {
    global root
    set copy [file join $root build tests review swapped]
    file delete -force $copy
    file mkdir [file join $copy benches] [file join $copy signoff]
    file copy [file join $root benches review] [file join $copy benches review]
    file copy [file join $root didas] [file join $root xschem] $copy
    file copy [file join $root signoff dual_refbuf.limits.toml] [file join $copy signoff]
    set deck [file join $copy benches review vcm_sink_load.sp]
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    set text [regsub -line {^(VPRECHARGELOW\s+\S+\s+\S+\s+)0\.0$} $text {\11.0}]
    set text [regsub -line {^(VPRECHARGEHIGH\s+\S+\s+\S+\s+)1\.0$} $text {\10.0}]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    return [file join $copy benches review run.tcl]
}

test review-3.1 {the worse residual follows the 1.0 V load in both orders} -body {
    set runner [swapped_copy]
    lassign [review {-one vcm_sink_load tt 20n}] swapped_status swapped_values
    set swapped [dict get $swapped_values vcm_sink_load tt]
    set normal  [dict get $values vcm_sink_load tt]
    list $swapped_status \
         [expr {[dict get $swapped residual_low_mv] > [dict get $swapped residual_high_mv]}] \
         [expr {[dict get $swapped residual_worse_mv] == [dict get $swapped residual_low_mv]}] \
         [expr {[dict get $normal residual_high_mv] > [dict get $normal residual_low_mv]}] \
         [expr {[dict get $normal residual_worse_mv] == [dict get $normal residual_high_mv]}]
} -cleanup {
    set runner [file join $root benches review run.tcl]
} -result {0 1 1 1 1}

cleanupTests
