# =============================================================================
# decoupling.test  Settling of the extracted core at the cap-high corner
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set config  signoff/dual_refbuf.toml
set corner  ss_hot
set cdec    112.2e-12
set load    5.12e-12
set limit   0.49
set work    [file join $root build tests decoupling]
set run     [file join $work spec settle ${corner}_cdec_112.2p]
file delete -force $work

# ---------------------------------------------------------------- the case
# An array drawn to 100 pF at tt reads about 112.2 pF at the cap-high corner
# of ss_hot.  The sizing closed on ideal 100 pF read 0.507 mV there.  The
# settle bench takes its decoupling from .param cdec, so --at puts the
# corner's value on both outputs of both cores.

set status [catch {
    exec sh -c {cd "$1" && exec signoff sim "$2" settle --corner "$3" --at cdec=112.2p -j 2 --out "$4"} \
        sh $root $config $corner $work 2>@1
} output]
puts $output

proc figure {name} {
    set path [file join $::run post.log]
    if {![file readable $path]} {
        error "the settle run left no '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name = (-?\[0-9.\]+(e\[-+\]\[0-9\]+)?)\$" $text -> value]} {
        error "no figure '$name' in '$path'"
    }
    return $value
}

test decoupling-1.1 {the settle run at 112.2 pF ends without a failed run} -body {
    list $status [regexp {runs? failed|gave no value|not measured} $output]
} -result {0 0}

test decoupling-1.2 {residual and level against idle at most 0.49 mV at ss_hot with 112.2 pF} -body {
    list [expr {[figure vref_residual_mv] <= $limit}] [expr {[figure vref_level_mv] <= $limit}]
} -result {1 1}

# ---------------------------------------------------------------- the case is live
# The droop follows charge sharing, 1.0 V x 5.12 pF / (112.2 pF + 5.12 pF)
# = 43.6 mV, less about 4 % for the pin's own capacitance.  Within 5 % it
# excludes the 46.8 mV that the extracted core reads with 100 pF, so the run
# took the corner's decoupling.

test decoupling-1.3 {the droop is that of 112.2 pF within 5 %} -body {
    set hand [expr {1e3 * $load / ($cdec + $load)}]
    set droop [figure vref_droop_mv]
    expr {abs($droop - $hand) <= 0.05 * $hand}
} -result 1

# ---------------------------------------------------------------- the least IBIAS
# The harder case of the IBIAS range: 0.9 uA at ss_hot with the decoupling
# and the DAC load both at the cap-high corner, 114.2 pF and 5.75 pF (the
# 5.12 pF of 512 x 10 fF scaled as MIM), on the settle bench's cdec, cload
# and ibias.  The sizing closed at 1 uA alone read 0.555 mV here.

set low_work [file join $root build tests decoupling_ibias]
set low_run  [file join $low_work spec settle ${corner}_cdec_114.2p_cload_5.75p_ibias_0.9u]
file delete -force $low_work
set low_status [catch {
    exec sh -c {cd "$1" && exec signoff sim "$2" settle --corner "$3" --at cdec=114.2p --at cload=5.75p \
                    --at ibias=0.9u -j 2 --out "$4"} sh $root $config $corner $low_work 2>@1
} low_output]
puts $low_output

test decoupling-2.1 {the settle run at 0.9 uA with the cap-high decoupling and load ends without a failed run} -body {
    list $low_status [regexp {runs? failed|gave no value|not measured} $low_output] [file isdirectory $low_run]
} -result {0 0 1}

test decoupling-2.2 {residual and level against idle at most 0.49 mV at ss_hot, 0.9 uA, 114.2 pF and 5.75 pF} -body {
    set ::run $low_run
    list [expr {[figure vref_residual_mv] <= $limit}] [expr {[figure vref_level_mv] <= $limit}]
} -result {1 1}

# The droop of 5.75 pF on 114.2 pF is 1.0 V x 5.75 / 119.95 = 47.9 mV by
# charge sharing, less about 4 % for the pin's own capacitance; within 5 %
# it excludes the 43.6 mV of the 5.12 pF load, so the run took cload.
test decoupling-2.3 {the droop is that of 5.75 pF on 114.2 pF within 5 %} -body {
    set ::run $low_run
    set hand [expr {1e3 * 5.75e-12 / (114.2e-12 + 5.75e-12)}]
    expr {abs([figure vref_droop_mv] - $hand) <= 0.05 * $hand}
} -result 1

cleanupTests
