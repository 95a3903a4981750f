# =============================================================================
# decoupling.test  Settling of the extracted top cell at the cap-high corner
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root didas]
package require didas

set config  signoff/dual_refbuf.toml
set corner  ss_hot
set limit   0.49
set work    [file join $root build tests decoupling]
set run     [file join $work spec settle ${corner}_ibias_0.9u]
file delete -force $work

# ---------------------------------------------------------------- the case
# The harder case of the IBIAS range: 0.9 uA at ss_hot, where the kit's
# capacitor corner is high, so the decoupling arrays of the extracted top
# cell and the MIM of the DAC load both read high.

set status [catch {
    exec sh -c {cd "$1" && exec signoff sim "$2" settle --corner "$3" --at ibias=0.9u -j 2 --out "$4"} \
        sh $root $config $corner $work 2>@1
} output]
puts $output

proc read_text {path} {
    if {![file readable $path]} {
        error "the settle run left no '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc figure {name} {
    set path [file join $::run post.log]
    if {![regexp -line "^$name = (-?\[0-9.\]+(e\[-+\]\[0-9\]+)?)\$" [read_text $path] -> value]} {
        error "no figure '$name' in '$path'"
    }
    return $value
}

test decoupling-1.1 {the settle run at 0.9 uA on the extracted top cell ends without a failed run} -body {
    list $status [regexp {runs? failed|gave no value|not measured} $output] [file isdirectory $run]
} -result {0 0 1}

test decoupling-1.2 {residual and level against idle at most 0.49 mV at ss_hot and 0.9 uA} -body {
    list [expr {[figure vref_residual_mv] <= $limit}] [expr {[figure vref_level_mv] <= $limit}]
} -result {1 1}

# ---------------------------------------------------------------- the case is live
# At the high capacitor corner the kit's MIM reads 2.23 fF/um2 over a side
# grown by 0.245 um, against 2 fF/um2 and 0.15 um at tt.  A 30 um finger
# then reads 2.04 pF, so each array of 56 reads 114.2 pF, and the DAC load
# drawn to 5.12 pF at tt (a side of 50.45 um) reads 5.73 pF.  The wiring is
# the sum of the extracted capacitors on VREF_OUT in the netlist that the
# run simulated, about 5.6 pF.

proc mim {side} {
    expr {2.23e-15 * ($side + 0.245) ** 2}
}

set array [expr {56 * [mim 30]}]
set load  [mim [expr {sqrt(5.12e-12 / 2e-15) - 0.15}]]

proc wiring {} {
    set total 0.0
    set count 0
    foreach line [split [read_text [file join $::run cells.spice]] \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} { continue }
        if {"VREF_OUT" ni [list $a $b]} { continue }
        if {![string is double -strict $value]} {
            error "cannot read the capacitor line '$line'"
        }
        set total [expr {$total + $value}]
        incr count
    }
    if {$count == 0} {
        error "the extracted netlist holds no capacitor on VREF_OUT"
    }
    return $total
}

# The whole capacitance on VREF_OUT: Im(Y)/omega at 100 MHz of the same
# extracted netlist at ss_hot and 0.9 uA, with the loops running.  Beside
# the array and the wiring it holds the devices of the core on VREF_OUT,
# whose gates face nodes that the loop holds still at that frequency.  The
# figure is taken once.
proc output_capacitance {} {
    global root work corner
    if {[info exists ::measured_output]} {
        return $::measured_output
    }
    set folder [file join $work output]
    file mkdir $folder
    set header [::didas::bench::header [file join $root signoff dual_refbuf.limits.toml] $corner]
    set text [string map [list @HEADER@ [dict get $header text] @VDD@ [dict get $header vdd] @IBIAS@ 0.9u \
                              @NETLIST@ [file join $::run cells.spice]] \
                  [read_text [file join $root tests cases pin_capacitance.sp]]]
    set deck [file join $folder deck.sp]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set ::measured_output [expr {1e-12 * [dict get [::didas::measure::parse \
                                                       [::didas::measure::ngspice $deck $folder] cpin_pf] cpin_pf]}]
}

test decoupling-1.3 {the model's finger, array and load at the cap-high corner} -body {
    list [format %.2f [expr {1e12 * [mim 30]}]] [format %.1f [expr {1e12 * $array}]] \
         [format %.2f [expr {1e12 * $load}]]
} -result {2.04 114.2 5.73}

test decoupling-1.4 {the output reads the array, the extracted wiring and under 10 pF of devices} -body {
    set wiring  [wiring]
    set whole   [output_capacitance]
    set devices [expr {$whole - $array - $wiring}]
    puts [format "array %.2f pF, wiring %.3f pF, devices %.3f pF, output %.2f pF" \
              [expr {1e12 * $array}] [expr {1e12 * $wiring}] [expr {1e12 * $devices}] [expr {1e12 * $whole}]]
    list [expr {$wiring > 1e-12 && $wiring < 10e-12}] [expr {$devices > 0.0 && $devices < 10e-12}]
} -result {1 1}

# Within 2 % the droop excludes the 47.8 mV of the array alone and the
# 45.6 mV of the array with its wiring, so the run took the extracted top
# cell with its arrays, its wiring and its core.
test decoupling-1.5 {the droop is that of charge sharing with the extracted output within 2 %} -body {
    set hand  [expr {1e3 * $load / ($load + [output_capacitance])}]
    set droop [figure vref_droop_mv]
    puts "droop [format %.3f $droop] mV, charge sharing [format %.3f $hand] mV"
    set bare  [expr {1e3 * $load / ($load + $array)}]
    set wired [expr {1e3 * $load / ($load + $array + [wiring])}]
    list [expr {abs($droop - $hand) <= 0.02 * $hand}] \
         [expr {abs($droop - $bare) > 0.02 * $hand}] [expr {abs($droop - $wired) > 0.02 * $hand}]
} -result {1 1 1}

cleanupTests
