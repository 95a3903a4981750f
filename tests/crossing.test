# =============================================================================
# crossing.test  The dc bench at a crossing of the ranges
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

set config  signoff/crossings.toml
set corner  ff_rchigh_cold_3v6
set samples 3
set work    [file join $root build tests crossing]
set sample  [file join $work spec dc ${corner}_sample_3]
set names   {vref_offset_mv vcm_error_mv idd_ua}
file delete -force $work

# ---------------------------------------------------------------- the crossing
# signoff gives sample N of the default seed the ngspice seed N, so the first
# 3 samples are the fewest that hold sample 3.  Without node damping, gmin
# stepping throws that sample's divider into an ngspice error.  On the sizing
# before the closure on the top cell the case was sample 25, which the
# re-sized core takes without damping; of its first 40 samples, 3, 4 and 23
# end in the error without damping.

set status [catch {
    exec sh -c {cd "$1" && exec signoff sim "$2" dc --corner "$3" --samples "$4" -j 2 --out "$5"} \
        sh $root $config $corner $samples $work 2>@1
} output]
puts $output

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test crossing-1.1 {the dc bench runs every sample at the crossing, none voided, every row met} -body {
    list $status [regexp {runs? failed|gave no value|not measured} $output]
} -result {0 0}

test crossing-1.2 {sample 3 ran and printed each figure once} -body {
    set text [read_file [file join $sample run.log]]
    lmap name $names { regexp -all -line "^$name = -?\[0-9.\]+(e\[-+\]\[0-9\]+)?\$" $text }
} -result {1 1 1}

# ---------------------------------------------------------------- the case is live
# The same deck of sample 3 without node damping, in signoff's own ngspice
# set-up, must still end in the error, or the case above proves nothing.

test crossing-1.3 {sample 3 without node damping still ends in the ngspice error} -body {
    set folder [file join $work undamped]
    file mkdir $folder
    set deck [read_file [file join $sample run.sp]]
    set undamped [regsub -all -line {^\.options nodedamping=1$} $deck {}]
    if {$undamped eq $deck} {
        error "the deck of sample 3 sets no node damping"
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $undamped
    close $channel
    file copy [file join $sample cells.spice] $folder
    set init [file join $work spice]
    if {![file exists [file join $init .spiceinit]]} {
        error "signoff left no .spiceinit in $init"
    }
    catch {
        exec env SPICE_USERINIT_DIR=$init sh -c {cd "$1" && exec ngspice -b run.sp} sh $folder 2>@1
    } log
    regexp -line {^Error: \S+, 2 out of range for \^$} $log
} -result 1

cleanupTests
